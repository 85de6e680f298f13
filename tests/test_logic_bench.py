# ----------------------------------------------------------------------
# test_logic_bench.py  Counts read from the logic testbenches
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).parent / "cases"
NAMES = ["calibrations", "targets", "misses", "failures", "unknowns"]


def read(case):
    return logic.counts((CASES / case).read_text(), NAMES)


def test_counts_are_read_by_name():
    assert read("logic_tb_output.txt") == {"calibrations": 1074, "targets": 1068, "misses": 1,
                                       "failures": 7, "unknowns": 12}


def test_counts_follow_names_not_order():
    text = "unknowns = 3\nfailures = 5\n"
    assert logic.counts(text, ["failures", "unknowns"]) == {"failures": 5, "unknowns": 3}
    text = "failures = 3\nunknowns = 5\n"
    assert logic.counts(text, ["failures", "unknowns"]) == {"failures": 3, "unknowns": 5}


@pytest.mark.parametrize("case, reason", [("logic_tb_garbled.txt", "not a count"),
                                          ("logic_tb_negative.txt", "not a count"),
                                          ("logic_tb_cut.txt", "no unknowns"),
                                          ("logic_tb_twice.txt", "twice"),
                                          ("empty.txt", "no calibrations")])
def test_bad_output_fails(case, reason):
    with pytest.raises(logic.BenchError, match=reason):
        read(case)


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with"):
        logic.figures(CASES / "logic_broken.sv", tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.figures(CASES / "no_such_design.sv", tmp_path)


def test_polarity_slip_misses_every_target(tmp_path):
    design = tmp_path / "lavbiq_tune.sv"
    text = logic.DESIGN.read_text()
    assert text.count("kept      = cmp ?") == 1
    design.write_text(text.replace("kept      = cmp ?", "kept      = !cmp ?"))
    values = logic.figures(design, tmp_path / "work")
    assert values["targets"] >= 1057
    assert values["misses"] == values["targets"]
    assert values["failures"] > values["misses"]
    assert values["reset_unknowns_clocked"] == 0 and values["reset_unknowns_still"] == 0
