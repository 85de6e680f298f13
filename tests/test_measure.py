# ----------------------------------------------------------------------
# test_measure.py  Tone, IM3 and cutoff measurements
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lavbiq.measure import (MeasurementError, butterworth_deviation, cutoff, main, read_columns, section,
                            tone_amplitude, tone_phasors, two_tone)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def uneven_time(stop, step, seed=1):
    """A rising time axis with ngspice-like uneven steps."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop * (1 - 1e-9)], stop)


def tones(time, parts):
    return sum(amplitude * np.sin(2 * math.pi * frequency * time + phase) for frequency, amplitude, phase in parts)


# ----------------------------------------------------------------------
# Tones and IM3
# ----------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    time = uneven_time(250e-6, 20e-9)
    value = tones(time, [(95e3, 0.08, 0.0), (100e3, 0.03, 0.5)]) + 0.6
    phasor = tone_phasors(time, value, (95e3, 100e3), 50e-6, 250e-6)
    assert abs(phasor[0]) == pytest.approx(0.08, rel=1e-3)
    assert abs(phasor[1]) == pytest.approx(0.03, rel=1e-3)
    # a sine of phase p is a cosine of phase p - 90 degrees
    assert np.angle(phasor[1]) == pytest.approx(0.5 - math.pi / 2, abs=2e-3)


@pytest.mark.parametrize("low_product, high_product", [(1e-3, 4e-4), (4e-4, 1e-3)])
def test_im3_takes_the_larger_product(low_product, high_product):
    time = uneven_time(250e-6, 20e-9)
    value = tones(time, [(95e3, 0.08, 0.1), (100e3, 0.07, 0.2), (90e3, low_product, 0.3), (105e3, high_product, 0.4)])
    result = two_tone(time, value, 95e3, 100e3, 50e-6, 250e-6)
    # against the smaller tone, 0.07
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(1e-3 / 0.07), abs=0.05)


@pytest.mark.parametrize("low_tone, high_tone", [(0.08, 0.05), (0.05, 0.08)])
def test_im3_is_against_the_smaller_tone(low_tone, high_tone):
    time = uneven_time(250e-6, 20e-9)
    value = tones(time, [(95e3, low_tone, 0.0), (100e3, high_tone, 0.0), (105e3, 5e-4, 0.0)])
    result = two_tone(time, value, 95e3, 100e3, 50e-6, 250e-6)
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(5e-4 / 0.05), abs=0.05)


def test_im3_low_range_tones():
    time = uneven_time(500e-6, 40e-9)
    value = tones(time, [(47.5e3, 0.08, 0.0), (50e3, 0.08, 0.0), (45e3, 8e-4, 0.0)])
    result = two_tone(time, value, 47.5e3, 50e3, 100e-6, 500e-6)
    assert result["im3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_window_of_broken_periods_fails():
    time = uneven_time(250e-6, 20e-9)
    value = tones(time, [(95e3, 0.08, 0.0), (100e3, 0.08, 0.0)])
    with pytest.raises(MeasurementError, match="whole number"):
        two_tone(time, value, 95e3, 100e3, 50e-6, 240e-6)


def test_window_outside_the_data_fails():
    time = uneven_time(200e-6, 20e-9)
    value = tones(time, [(95e3, 0.08, 0.0), (100e3, 0.08, 0.0)])
    with pytest.raises(MeasurementError, match="outside"):
        two_tone(time, value, 95e3, 100e3, 50e-6, 250e-6)


def test_missing_tone_fails():
    time = uneven_time(250e-6, 20e-9)
    with pytest.raises(MeasurementError, match="missing"):
        two_tone(time, np.zeros_like(time), 95e3, 100e3, 50e-6, 250e-6)


def test_time_that_goes_back_fails():
    time = np.array([0.0, 1e-6, 0.5e-6, 2e-6])
    with pytest.raises(MeasurementError, match="increase"):
        tone_phasors(time, np.zeros(4), (1e6,), 0.0, 1e-6)


# ----------------------------------------------------------------------
# Cutoff and Butterworth deviation
# ----------------------------------------------------------------------

def butterworth(frequency, corner, qualities=(0.5412, 1.3066), gain=1.0):
    s = 1j * frequency / corner
    response = np.full(s.shape, gain, dtype=complex)
    for quality in qualities:
        response /= s * s + s / quality + 1
    return response


def test_cutoff_of_first_order_low_pass():
    frequency = np.logspace(3, 7, 201)
    magnitude_db = 20 * np.log10(np.abs(1 / (1 + 1j * frequency / 192e3)))
    # -3 dB is a hair above the pole of a first-order section
    assert cutoff(frequency, magnitude_db, 0.0) == pytest.approx(192e3 * 0.99773, rel=2e-3)


def test_cutoff_is_the_falling_edge_after_peaking():
    frequency = np.logspace(3, 7, 401)
    peaked = butterworth(frequency, 100e3, qualities=(3.0,))
    magnitude_db = 20 * np.log10(np.abs(peaked))
    found = cutoff(frequency, magnitude_db, magnitude_db[0])
    assert found > 100e3


def test_cutoff_never_reached_fails():
    frequency = np.logspace(3, 4, 11)
    with pytest.raises(MeasurementError, match="never"):
        cutoff(frequency, np.zeros(11), 0.0)


def test_butterworth_matches_itself_at_any_gain():
    frequency = np.logspace(2, 7, 501)
    deviation, corner = butterworth_deviation(frequency, butterworth(frequency, 192e3, gain=0.9))
    assert corner == pytest.approx(192e3, rel=1e-3)
    assert deviation < 0.05


def test_exchanged_banks_are_caught():
    # both Q near 1, as with the two banks of each biquad exchanged
    frequency = np.logspace(2, 7, 501)
    deviation, _ = butterworth_deviation(frequency, butterworth(frequency, 96e3, qualities=(1.0, 1.0)))
    assert deviation > 1.5


@pytest.mark.parametrize("factor", [1.2, 0.8])
def test_stopband_error_of_either_sign_is_caught(factor):
    frequency = np.logspace(2, 7, 501)
    response = butterworth(frequency, 192e3) * np.where(frequency > 400e3, factor, 1.0)
    deviation, _ = butterworth_deviation(frequency, response)
    assert deviation == pytest.approx(abs(20 * math.log10(factor)), abs=0.05)


def test_short_sweep_fails():
    frequency = np.logspace(4, 5.5, 101)
    with pytest.raises(MeasurementError, match="cover"):
        butterworth_deviation(frequency, butterworth(frequency, 192e3))


# ----------------------------------------------------------------------
# Files and the command line
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_columns(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("case, message", [("garbled_twotone.txt", "not a number"),
                                           ("short_row_twotone.txt", "columns"),
                                           ("empty.txt", "fewer than two")])
def test_bad_files_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_columns(CASES / case, 2)


def test_twotone_command_prints_figures(tmp_path, capsys):
    time = uneven_time(250e-6, 20e-9)
    value = tones(time, [(95e3, 0.072, 0.0), (100e3, 0.07, 0.0), (90e3, 7e-4, 0.0)])
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack((time, value)))
    main(["twotone", str(path), "--tones", "95e3", "100e3", "--window", "50e-6", "250e-6", "--amplitude", "0.08"])
    lines = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if "gain" not in line)
    assert float(lines["im3_dbc"]) == pytest.approx(-40.0, abs=0.05)


def test_command_fails_on_garbled_file():
    run = subprocess.run([sys.executable, "-m", "lavbiq.measure", "twotone", str(CASES / "garbled_twotone.txt"),
                          "--tones", "95e3", "100e3", "--window", "0", "2e-4", "--amplitude", "0.08"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not a number" in run.stderr


def test_ac_command_prints_both_ranges(tmp_path, capsys):
    frequency = np.logspace(2, 7, 501)
    high = butterworth(frequency, 192e3, gain=0.9)
    low = butterworth(frequency, 96e3, qualities=(1.0, 1.0))
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack((frequency, high.real, high.imag, frequency, low.real, low.imag)))
    main(["ac", str(path), "--names", "hi", "lo"])
    lines = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert float(lines["bw_dev_hi_db"]) < 0.05
    assert float(lines["bw_dev_lo_db"]) > 1.5


def test_ac_command_refuses_two_frequency_axes(tmp_path):
    frequency = np.logspace(2, 7, 501)
    high = butterworth(frequency, 192e3)
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack((frequency, high.real, high.imag, frequency * 1.01, high.real, high.imag)))
    with pytest.raises(MeasurementError, match="frequency axis"):
        main(["ac", str(path), "--names", "hi", "lo"])


# ----------------------------------------------------------------------
# Section fit
# ----------------------------------------------------------------------

def lossy_section(frequency, quality, pole, gain=0.975):
    s = 2j * np.pi * np.asarray(frequency)
    omega = 2 * np.pi * pole
    return gain * omega ** 2 / (s * s + s * omega / quality + omega ** 2)


def test_section_recovers_the_stage_between_two_nodes():
    frequency = np.logspace(3, 7, 301)
    first = lossy_section(frequency, 0.5412, 192e3)
    second = first * lossy_section(frequency, 1.3066, 190e3, gain=0.97)
    gain, pole, quality = section(frequency, first, second)
    assert (gain, pole, quality) == pytest.approx((0.97, 190e3, 1.3066), rel=1e-4)


def test_section_taken_the_wrong_way_round_is_refused():
    # the inverse of a low-pass never falls 20 dB, so it cannot pass as one
    frequency = np.logspace(3, 7, 301)
    first = lossy_section(frequency, 0.5412, 192e3)
    second = first * lossy_section(frequency, 1.3066, 192e3)
    with pytest.raises(MeasurementError, match="never falls"):
        section(frequency, second, first)


@pytest.mark.parametrize("quality", [1.25, 1.36])
def test_section_q_error_of_four_percent_is_seen(quality):
    frequency = np.logspace(3, 7, 301)
    source = lossy_section(frequency, 0.5412, 192e3)
    _, _, found = section(frequency, source, source * lossy_section(frequency, quality, 192e3))
    assert found == pytest.approx(quality, rel=1e-4)
    assert abs(found / 1.3066 - 1) > 0.04


def test_section_floor_leaves_out_what_lies_below_it():
    # beyond 2.5 times the pole the response is spoiled by a factor of 3,
    # which the 20 dB fit takes in and the 10 dB fit leaves out
    frequency = np.logspace(4, 6.5, 61)
    response = lossy_section(frequency, 1.3066, 190e3)
    spoiled = np.where(frequency > 2.5 * 190e3, 3 * response, response)
    assert section(frequency, 1, spoiled, floor_db=10) == pytest.approx((0.975, 190e3, 1.3066), rel=1e-6)
    gain, pole, quality = section(frequency, 1, spoiled)
    assert abs(quality / 1.3066 - 1) > 0.01 or abs(pole / 190e3 - 1) > 0.01


@pytest.mark.parametrize("floor", [0.0, -10.0])
def test_section_floor_at_or_above_the_dc_gain_is_refused(floor):
    frequency = np.logspace(4, 6.5, 61)
    with pytest.raises(MeasurementError, match="floor"):
        section(frequency, 1, lossy_section(frequency, 1.3066, 190e3), floor_db=floor)


def test_section_command_prints_both_ranges(tmp_path, capsys):
    frequency = np.logspace(3, 7, 301)
    columns = [frequency]
    for pole, quality in ((192e3, 1.3066), (96e3, 1.30)):
        source = lossy_section(frequency, 0.5412, pole)
        output = source * lossy_section(frequency, quality, pole)
        columns += [source.real, source.imag, frequency, output.real, output.imag, frequency]
    path = tmp_path / "sections.txt"
    np.savetxt(path, np.column_stack(columns[:-1]))
    main(["section", str(path), "--names", "hi", "lo"])
    lines = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert float(lines["q_hi"]) == pytest.approx(1.3066, rel=1e-4)
    assert float(lines["f0_lo_khz"]) == pytest.approx(96.0, rel=1e-4)
    assert float(lines["q_lo"]) == pytest.approx(1.30, rel=1e-4)


def test_section_command_fails_on_garbled_file():
    run = subprocess.run([sys.executable, "-m", "lavbiq.measure", "section", str(CASES / "garbled_section.txt"),
                          "--names", "hi"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not a number" in run.stderr


# ----------------------------------------------------------------------
# Tone level from the run's parameter
# ----------------------------------------------------------------------

def test_tone_amplitude_follows_the_run_parameter():
    assert tone_amplitude(0.08, "tone", {"SIGNOFF_TONE": "0.16"}) == pytest.approx(0.16)
    assert tone_amplitude(0.08, "tone", {}) == pytest.approx(0.08)
    assert tone_amplitude(0.08, None, {"SIGNOFF_TONE": "0.16"}) == pytest.approx(0.08)


@pytest.mark.parametrize("text", ["abc", "-0.1", "0"])
def test_tone_amplitude_refuses_a_bad_parameter(text):
    with pytest.raises(MeasurementError, match="SIGNOFF_TONE"):
        tone_amplitude(0.08, "tone", {"SIGNOFF_TONE": text})


def test_twotone_gain_against_the_swept_level(tmp_path, capsys, monkeypatch):
    time = uneven_time(250e-6, 20e-9)
    value = tones(time, [(95e3, 0.15, 0.0), (100e3, 0.16, 0.0), (90e3, 1e-3, 0.0)])
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack((time, value)))
    monkeypatch.setenv("SIGNOFF_TONE", "0.16")
    main(["twotone", str(path), "--tones", "95e3", "100e3", "--window", "50e-6", "250e-6",
          "--amplitude", "0.08", "--amplitude-parameter", "tone"])
    gains = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("gain_db")]
    assert gains == pytest.approx([20 * math.log10(0.15 / 0.16), 0.0], abs=0.01)
