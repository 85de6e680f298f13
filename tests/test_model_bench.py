# ----------------------------------------------------------------------
# test_model_bench.py  Header, fits, IM3 and nodesets of the model bench
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import model  # noqa: E402

from lavbiq.measure import MeasurementError  # noqa: E402

HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp 85
"""


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------

def test_header_takes_the_mismatch_twins_and_the_given_seed():
    text = model.mismatch_header(HEADER, 1007)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=1007 method=gear" in text
    assert "seed=1 " not in text


def test_header_already_with_twins_is_not_doubled():
    text = model.mismatch_header(model.mismatch_header(HEADER, 3), 4)
    assert "_mismatch_mismatch" not in text and "seed=4" in text


@pytest.mark.parametrize("remove", ["seed=1 ", "cornerMOSlv"])
def test_header_without_seed_or_sections_fails(remove):
    text = "\n".join(line for line in HEADER.splitlines() if remove not in line) + "\n"
    with pytest.raises(model.BenchError):
        model.mismatch_header(text, 2)


# ----------------------------------------------------------------------
# IM3 coefficients
# ----------------------------------------------------------------------

def two_tone(low, high, first, second, cubic, delay=0.0):
    time_axis = np.linspace(0, 250e-6, 50001)
    source = first * np.cos(2 * np.pi * low * time_axis) + second * np.cos(2 * np.pi * high * time_axis)
    late = first * np.cos(2 * np.pi * low * (time_axis - delay)) + second * np.cos(2 * np.pi * high * (time_axis - delay))
    return time_axis, source, late + cubic * late ** 3


def test_memoryless_cubic_gives_three_quarters_of_its_coefficient():
    # unequal tones, so a product divided by the wrong tones is caught
    time_axis, source, output = two_tone(95e3, 100e3, 0.08, 0.05, -0.2)
    lower, upper = model.im3_coefficients(time_axis, source, output, 95e3, 100e3)
    assert lower == pytest.approx(-0.15, rel=1e-3, abs=1e-6)
    assert upper == pytest.approx(-0.15, rel=1e-3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.08, 0.05), (0.05, 0.08)])
def test_a_delay_turns_each_product_by_its_own_frequency(first, second):
    delay = 0.4e-6
    time_axis, source, output = two_tone(95e3, 100e3, first, second, 0.3, delay)
    lower, upper = model.im3_coefficients(time_axis, source, output, 95e3, 100e3)
    # products at 90 and 105 kHz, tones taken at the source
    assert abs(lower) == pytest.approx(0.225, rel=1e-3)
    assert abs(upper) == pytest.approx(0.225, rel=1e-3)
    assert np.angle(lower) == pytest.approx(-2 * np.pi * 90e3 * delay, abs=2e-3)
    assert np.angle(upper) == pytest.approx(-2 * np.pi * 105e3 * delay, abs=2e-3)


def test_a_missing_tone_fails():
    time_axis, source, output = two_tone(95e3, 100e3, 0.08, 0.0, 0.3)
    with pytest.raises(MeasurementError):
        model.im3_coefficients(time_axis, source, output, 95e3, 100e3)


# ----------------------------------------------------------------------
# Run folder files
# ----------------------------------------------------------------------

def test_garbled_response_file_fails(tmp_path):
    (tmp_path / "ac_hi.txt").write_text("1e4 0.97 -0.03\n2e4 0.97 oops\n")
    with pytest.raises(MeasurementError):
        model.responses(tmp_path / "ac_hi.txt", 1)


def test_missing_sample_deck_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.monte_carlo_rows(tmp_path, "vos_0a = 1e-3\n", tmp_path, 0)


@pytest.mark.parametrize("gain", [0.012, 1.2])
def test_a_dead_or_impossible_gain_fails(gain):
    with pytest.raises(model.BenchError):
        model.alive("sample", 0.976, gain)


# ----------------------------------------------------------------------
# Nodesets
# ----------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_operating_point_reads_names_and_values():
    point = model.operating_point(CASES / "seed_op_raw.txt")
    assert point["v(x0.nbias)"] == 0.3125
    assert point["v(x0.xa.n1p)"] == 0.4875
    assert point["i(vdd)"] == -2.2e-04
    assert len(point) == 6


def test_nodesets_repeat_group_x0_on_every_group():
    lines = model.nodesets(model.operating_point(CASES / "seed_op_raw.txt"), groups=3).splitlines()
    assert ".nodeset v(x2.nbias)=0.3125" in lines
    assert ".nodeset v(x1.xa.n1p)=0.4875" in lines
    assert ".nodeset v(x0.xa.n1p)=0.4875" in lines
    # model-internal nodes, currents and nodes outside the groups are left out
    assert len(lines) == 2 * 3
    assert not any("#" in line or "i(" in line or "vdd" in line for line in lines)


@pytest.mark.parametrize("name", ["seed_op_short_raw.txt", "empty.txt", "garbled_section.txt", "no_such_raw.txt"])
def test_a_short_garbled_or_missing_operating_point_fails(name):
    with pytest.raises((MeasurementError, OSError)):
        model.operating_point(CASES / name)


def test_an_operating_point_without_group_x0_fails():
    with pytest.raises(MeasurementError):
        model.nodesets({"v(vdd)": 1.2})
