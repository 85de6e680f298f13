# ----------------------------------------------------------------------
# test_logic_bench.py  Counts read from the logic testbenches
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).parent / "cases"
NAMES = ["calibrations", "failures", "unknowns"]


def read(case):
    return logic.counts((CASES / case).read_text(), NAMES)


def test_counts_are_read_by_name():
    assert read("logic_tb_output.txt") == {"calibrations": 1074, "failures": 7, "unknowns": 12}


def test_counts_follow_names_not_order():
    text = "unknowns = 3\nfailures = 5\n"
    assert logic.counts(text, ["failures", "unknowns"]) == {"failures": 5, "unknowns": 3}
    text = "failures = 3\nunknowns = 5\n"
    assert logic.counts(text, ["failures", "unknowns"]) == {"failures": 3, "unknowns": 5}


@pytest.mark.parametrize("case", ["logic_tb_garbled.txt", "logic_tb_negative.txt",
                                  "logic_tb_cut.txt", "logic_tb_twice.txt", "empty.txt"])
def test_bad_output_fails(case):
    with pytest.raises(logic.BenchError):
        read(case)


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with"):
        logic.figures(CASES / "logic_broken.sv", tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.figures(CASES / "no_such_design.sv", tmp_path)
