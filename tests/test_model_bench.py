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


def test_grid_rows_take_each_point_from_its_own_columns(tmp_path):
    # every point a memoryless cubic of its own size, so a swapped column or
    # row shows as a wrong coefficient
    frequency = np.logspace(4, 6, 41)
    write_responses(tmp_path / "grid_ac.txt", frequency,
                    [lossy_biquad(frequency, quality, 190e3) for quality in (0.54, 1.31, 1.37)])
    points = [(row, low, high) for row, pairs in enumerate(model.GRID_TONES) for low, high in pairs]
    time_axis = np.linspace(0, 230e-6, 23001)
    columns = []
    for index, (_, low, high) in enumerate(points):
        source = 0.04 * np.cos(2 * np.pi * low * time_axis) + 0.04 * np.cos(2 * np.pi * high * time_axis)
        cubic = -0.1 * (index + 1)
        columns += [time_axis, source, time_axis, source + cubic * source ** 3]
    np.savetxt(tmp_path / "grid_tran.txt", np.column_stack(columns))
    rows = model.grid_rows(tmp_path)
    assert [(row[0], row[3], row[4]) for row in rows] == points
    assert [row[1] for row in rows] == pytest.approx([0.54, 0.54, 1.31, 1.31, 1.37, 1.37], rel=1e-6)
    for index, row in enumerate(rows):
        assert complex(row[5], row[6]) == pytest.approx(-0.075 * (index + 1), rel=1e-3, abs=1e-6)
        assert complex(row[7], row[8]) == pytest.approx(-0.075 * (index + 1), rel=1e-3, abs=1e-6)


def test_every_grid_row_brackets_the_tones_of_the_im3_row():
    for pairs in model.GRID_TONES:
        centres = [(low + high) / 2 for low, high in pairs]
        assert min(centres) < 97.5e3 <= max(centres)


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
        model.monte_carlo_rows(tmp_path, "vos_a = 1e-3\nvos_b = 2e-3\n", 0)


def lossy_biquad(frequency, quality, pole, gain=0.976):
    s = 2j * np.pi * np.asarray(frequency)
    omega = 2 * np.pi * pole
    return gain * omega ** 2 / (s * s + s * omega / quality + omega ** 2)


def write_responses(path, frequency, responses):
    columns = []
    for response in responses:
        columns += [frequency, response.real, response.imag]
    np.savetxt(path, np.column_stack(columns))


def test_sample_rows_carry_both_ranges_and_the_offset(tmp_path):
    high = np.logspace(4, 6, 41)
    write_responses(tmp_path / "ac_hi.txt", high, [lossy_biquad(high, 1.30, 192e3), lossy_biquad(high, 1.31, 193e3)])
    write_responses(tmp_path / "ac_lo.txt", high / 2, [lossy_biquad(high / 2, 1.29, 96e3), lossy_biquad(high / 2, 1.28, 97e3)])
    rows = model.monte_carlo_rows(tmp_path, "vos_a = 1.5e-3\nvos_b = -2e-4\n", 7)
    assert [row[:2] for row in rows] == [(7, 0), (7, 1)]
    assert rows[0][2:] == pytest.approx((0.976, 192e3, 1.30, 0.976, 96e3, 1.29, 1.5e-3), rel=1e-6)
    assert rows[1][2:] == pytest.approx((0.976, 193e3, 1.31, 0.976, 97e3, 1.28, -2e-4), rel=1e-6)


def test_a_deck_without_an_offset_fails(tmp_path):
    high = np.logspace(4, 6, 41)
    write_responses(tmp_path / "ac_hi.txt", high, [lossy_biquad(high, 1.30, 192e3)] * 2)
    write_responses(tmp_path / "ac_lo.txt", high / 2, [lossy_biquad(high / 2, 1.29, 96e3)] * 2)
    with pytest.raises(model.BenchError, match="vos_b"):
        model.monte_carlo_rows(tmp_path, "vos_a = 1.5e-3\n", 0)


@pytest.mark.parametrize("log, found", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", (True, False)),
    ("Note: Starting source stepping\n", (True, False)),
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n",
     (True, True)),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", (False, False)),
])
def test_fallbacks_are_read_from_the_log(log, found):
    assert model.fallbacks(log) == found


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


def test_nodesets_leave_out_bank_drives_device_nodes_and_unlabelled_nets():
    point = model.operating_point(CASES / "nominal_op_raw.txt")
    named = model.nodesets(point).splitlines()
    assert sorted(named) == [".nodeset v(x0.nbias)=0.25", ".nodeset v(x0.xa.n1p)=0.504",
                             ".nodeset v(x0.xa.xbank1_plate_p)=4.8e-05",
                             ".nodeset v(x0.xb.xgm1.foldn)=1.02", ".nodeset v(x0.xb.xgm1_foldn)=1.02"]
    whole = model.nodesets(point, whole=True).splitlines()
    assert len(whole) == 9
    assert ".nodeset v(x0.xb.xbank2.lob)=1.2" in whole
    assert ".nodeset v(x0.xbias.xrb.dt)=0" in whole


@pytest.mark.parametrize("name", ["seed_op_short_raw.txt", "empty.txt", "garbled_section.txt", "no_such_raw.txt"])
def test_a_short_garbled_or_missing_operating_point_fails(name):
    with pytest.raises((MeasurementError, OSError)):
        model.operating_point(CASES / name)


def test_an_operating_point_without_group_x0_fails():
    with pytest.raises(MeasurementError):
        model.nodesets({"v(vdd)": 1.2})


# ----------------------------------------------------------------------
# Levels above the blocks
# ----------------------------------------------------------------------

BLOCKS = """.subckt lavbiq_biquad_b vdd vss inp inn outp outn lo nbias pbias pcas ncas vcm
.ends lavbiq_biquad_b
.SUBCKT lavbiq_bias vdd vss nbias pbias pcas ncas vcm
.ends lavbiq_bias
"""


def test_schematics_of_biquad_a_and_the_top_when_the_netlist_lacks_them():
    files = model.schematic_levels(BLOCKS, "lavbiq")
    assert [path.name for path in files] == ["lavbiq_biquad_a.spice", "lavbiq.spice"]
    assert all(path.is_file() for path in files)
    assert [path.name for path in model.schematic_levels(BLOCKS, "lavbiq_biquad_a")] == ["lavbiq_biquad_a.spice"]


def test_a_drawn_top_in_the_netlist_needs_no_schematic():
    drawn = BLOCKS + ".SUBCKT LAVBIQ vdd vss inp inn outp outn lo vcm\n.ends\n"
    assert model.schematic_levels(drawn, "lavbiq") == []


def test_a_drawn_biquad_a_is_taken_from_the_netlist_below_the_top_schematic():
    drawn = BLOCKS + ".subckt lavbiq_biquad_a vdd vss inp inn outp outn lo nbias pbias pcas ncas vcm\n.ends\n"
    assert [path.name for path in model.schematic_levels(drawn, "lavbiq")] == ["lavbiq.spice"]


def test_a_level_with_neither_netlist_nor_schematic_fails():
    with pytest.raises(model.BenchError, match="lavbiq_top"):
        model.schematic_levels(BLOCKS, "lavbiq_top")


def test_the_filter_deck_includes_the_netlist_then_the_levels(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BLOCKS)
    folder = model.prepare(tmp_path / "filter", "model_filter.sp", HEADER, netlist,
                           model.schematic_levels(BLOCKS, "lavbiq"))
    lines = (folder / "netlist.spice").read_text().splitlines()
    assert lines[0] == f".include {netlist}"
    assert lines[1].endswith("cells/lavbiq_biquad_a.spice") and lines[2].endswith("cells/lavbiq.spice")
