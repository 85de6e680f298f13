# ----------------------------------------------------------------------
# test_linearity.py  IM3 against tone level, dynamic range
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from lavbiq.errors import MeasurementError
from lavbiq.linearity import crossing, dynamic_range_db, printed_figure, sweep


def third_order(levels, at_80mv=-60.0):
    return [at_80mv + 40 * math.log10(level / 0.08) for level in levels]


# ----------------------------------------------------------------------
# Crossing
# ----------------------------------------------------------------------

def test_crossing_of_a_pure_third_order_term():
    levels = [0.08, 0.16, 0.24]
    level, slope, extrapolated = crossing(levels, third_order(levels))
    assert slope == pytest.approx(2.0, abs=1e-9)
    assert level == pytest.approx(0.08 * 10 ** 0.5, rel=1e-9)
    assert extrapolated


def test_crossing_does_not_depend_on_the_order_of_the_runs():
    levels = [0.24, 0.08, 0.16]
    assert crossing(levels, third_order(levels)) == pytest.approx(crossing(levels[::-1], third_order(levels[::-1])))


def test_crossing_between_measured_levels():
    levels = [0.1, 0.4]
    level, slope, extrapolated = crossing(levels, [-52.0, -28.0])
    assert level == pytest.approx(0.2, rel=1e-9)
    assert slope == pytest.approx(24.0 / (20 * math.log10(4.0)), rel=1e-9)
    assert not extrapolated


def test_crossing_takes_the_bracketing_segment():
    # a steep rise past 160 mV, as when a current source leaves saturation
    level, slope, extrapolated = crossing([0.08, 0.16, 0.24], [-59.0, -46.0, -24.0])
    segment = 22.0 / (20 * math.log10(1.5))
    assert slope == pytest.approx(segment, rel=1e-9)
    assert level == pytest.approx(0.16 * 10 ** (6.0 / segment / 20), rel=1e-9)
    assert not extrapolated


@pytest.mark.parametrize("levels, im3, message", [
    ([0.08], [-60.0], "fewer than two"),
    ([0.08, 0.08], [-60.0, -59.0], "one level twice"),
    ([0.08, 0.16], [-60.0], "differ in length"),
    ([0.08, -0.16], [-60.0, -48.0], "positive finite"),
    ([0.08, 0.16], [-60.0, float("nan")], "positive finite"),
    ([0.08, 0.16], [-48.0, -60.0], "falls"),
    ([0.08, 0.16, 0.24], [-30.0, -50.0, -45.0], "only while falling"),
])
def test_crossing_refuses_bad_sweeps(levels, im3, message):
    with pytest.raises(MeasurementError, match=message):
        crossing(levels, im3)


# ----------------------------------------------------------------------
# Dynamic range and figures
# ----------------------------------------------------------------------

def test_dynamic_range_of_a_known_tone():
    assert dynamic_range_db(1.0, 0.01 / math.sqrt(2)) == pytest.approx(40.0, abs=1e-9)
    assert dynamic_range_db(2.0, 0.01 / math.sqrt(2)) == pytest.approx(40.0 + 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("peak, noise", [(0.0, 1e-4), (0.1, 0.0), (-0.1, 1e-4)])
def test_dynamic_range_refuses_nonpositive_levels(peak, noise):
    with pytest.raises(MeasurementError):
        dynamic_range_db(peak, noise)


def test_printed_figure_reads_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vn_uvrms = 170.5\nother = 3\nvn_uvrms = 176.1\n")
    assert printed_figure(log, "vn_uvrms") == pytest.approx(176.1)


def test_printed_figure_fails_on_missing_or_garbled_logs(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        printed_figure(tmp_path / "absent.log", "vn_uvrms")
    log = tmp_path / "run.log"
    log.write_text("vn_uvrms = abc\n")
    with pytest.raises(MeasurementError, match="prints no vn_uvrms"):
        printed_figure(log, "vn_uvrms")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def write_run(build, name, level, im3_dbc):
    folder = build / "lavbiq.sim.twotone/spec/twotone" / name
    folder.mkdir(parents=True)
    time = np.linspace(0, 250e-6, 12501)
    tone = 0.95 * level
    product = tone * 10 ** (im3_dbc / 20)
    value = (tone * np.sin(2 * math.pi * 95e3 * time) + tone * np.sin(2 * math.pi * 100e3 * time)
             + product * np.sin(2 * math.pi * 90e3 * time))
    np.savetxt(folder / "twotone.txt", np.column_stack((time, value)))


def test_sweep_reads_every_level_in_order(tmp_path):
    write_run(tmp_path, "tt_tone_0.24", 0.24, -40.5)
    write_run(tmp_path, "tt_tone_0.08", 0.08, -60.0)
    rows = sweep(tmp_path)
    assert [row[0] for row in rows] == [0.08, 0.24]
    assert rows[0][1] == pytest.approx(-60.0, abs=0.05)
    assert rows[1][1] == pytest.approx(-40.5, abs=0.05)
    assert rows[1][2] == pytest.approx(0.95 * 0.24, rel=1e-3)


def test_sweep_fails_with_one_run_or_a_bad_name(tmp_path):
    write_run(tmp_path, "tt_tone_0.08", 0.08, -60.0)
    with pytest.raises(MeasurementError, match="fewer than two"):
        sweep(tmp_path)
    write_run(tmp_path, "tt_tone_high", 0.16, -50.0)
    with pytest.raises(MeasurementError, match="no tone level"):
        sweep(tmp_path)
