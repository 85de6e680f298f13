# ----------------------------------------------------------------------
# test_tune_bench.py  Word reading and deck filling of the tuning bench
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from lavbiq.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tune_bench", ROOT / "benches/tune.py")
tune = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tune)


# word and code
def test_reset_word_is_code_64():
    assert tune.code_of([0] * 7) == 64


def test_word_is_twos_complement_about_64():
    # word 1 is one code above the reset code, word -1 (all ones) one below
    assert tune.code_of([1, 0, 0, 0, 0, 0, 0]) == 65
    assert tune.code_of([1] * 7) == 63
    assert tune.code_of([0, 0, 0, 0, 0, 0, 1]) == 0
    assert tune.code_of([1, 1, 1, 1, 1, 1, 0]) == 127


def test_bit_order_is_bit_0_first():
    # a swapped order would read 64 + 32 for this word, not 64 + 1
    assert tune.code_of([1, 0, 0, 0, 0, 0, 0]) != tune.code_of([0, 0, 0, 0, 0, 1, 0])
    assert tune.code_of([0, 0, 0, 0, 0, 1, 0]) == 96


def test_held_levels_round_trip():
    for code in (0, 1, 63, 64, 65, 100, 127):
        levels = tune.held_levels(code, 1.2)
        assert tune.code_of(tune.word_levels(levels, 1.2)) == code


def test_held_levels_of_reset_code_are_low():
    assert tune.held_levels(64, 1.08) == [0.0] * 7


def test_held_levels_outside_range_fail():
    for code in (-1, 128):
        with pytest.raises(MeasurementError):
            tune.held_levels(code, 1.2)


def test_levels_read_at_the_supply_given():
    levels = [1.3, 0.02, 1.25, 0.0, 0.0, 0.0, 0.0]
    assert tune.word_levels(levels, 1.32) == [1, 0, 1, 0, 0, 0, 0]


def test_level_between_rails_fails():
    with pytest.raises(MeasurementError):
        tune.word_levels([0.0, 0.6, 0.0, 0.0, 0.0, 0.0, 0.0], 1.2)


def test_missing_pin_fails():
    with pytest.raises(MeasurementError):
        tune.word_levels([0.0] * 6, 1.2)


# deck filling
def test_fill_replaces_every_token():
    assert tune.fill("tran 10n @stop@ 0 @step@", {"stop": 1e-4, "step": "20n"}) == "tran 10n 0.0001 0 20n"


def test_fill_leaves_ngspice_references():
    assert tune.fill("let half = @vdd[dc] / 2", {}) == "let half = @vdd[dc] / 2"


def test_fill_without_value_fails():
    with pytest.raises(tune.BenchError):
        tune.fill("at=@read_at@", {"stop": 1})


def test_decks_have_only_known_tokens():
    found = set()
    for deck in ("tune_calibration.sp", "tune_held.sp"):
        found |= set(tune.TOKEN.findall((ROOT / "benches" / deck).read_text()))
    assert found == {"release", "release_edge", "lo_at", "lo_edge", "stop", "read_at", "supply_reading",
                     "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6", "twotone"}


# response file
def test_response_reads_both_ranges(tmp_path):
    rows = ["1000 1 0 1000 0.5 0", "2000 0.9 -0.1 2000 0.4 -0.1"]
    (tmp_path / "ac_response.txt").write_text("\n".join(rows) + "\n")
    frequency, high, low = tune.response(tmp_path)
    assert list(frequency) == [1000, 2000]
    assert high[1] == pytest.approx(0.9 - 0.1j)
    assert low[0] == pytest.approx(0.5)


def test_response_on_two_axes_fails(tmp_path):
    rows = ["1000 1 0 1000 0.5 0", "2000 0.9 -0.1 2100 0.4 -0.1"]
    (tmp_path / "ac_response.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        tune.response(tmp_path)


def test_missing_response_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tune.response(tmp_path)


# simulation logs
CASES = ROOT / "tests/cases"


def test_stepped_operating_point_is_no_failure():
    assert tune.failures((CASES / "tune_op_stepped.txt").read_text()) == []


def test_transient_operating_point_fails():
    found = tune.failures((CASES / "tune_op_transient.txt").read_text())
    assert any("Transient op started" in line for line in found)


def test_stepping_left_unfinished_fails():
    found = tune.failures((CASES / "tune_op_unfinished.txt").read_text())
    assert found == ["Warning: Dynamic gmin stepping failed"]


def test_error_and_timestep_fail():
    log = "Error: measure  bit0  find(AT) : out of interval\ndoAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"
    found = tune.failures(log)
    assert len(found) == 3 and found[0].startswith("Error")
    assert tune.failures("Note: Dynamic gmin stepping completed\nAC operating point failed -\n") == [
        "AC operating point failed -"]
