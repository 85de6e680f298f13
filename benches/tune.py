# ----------------------------------------------------------------------
# tune.py  Calibration, then the tuned filter at the found code
# ----------------------------------------------------------------------
"""The tuning bench.

Signoff runs it as a command bench (python3 benches/tune.py) at each corner
and sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The
calibration deck starts the tuned top from the supply ramp with the logic
co-simulated, and reads the word it finds and the time to done. The held
deck then applies that word at the drivers' inputs, because the
co-simulated logic shows only its reset state to an operating point, and
runs the AC in both ranges and the high-range two-tone. Both decks carry
the same devices in the same order under one header, so under mismatch
they are one part.

At the nominal run of tt the held code is also run at -40 C and 85 C, for
the drift of a part calibrated at 27 C. Mismatch samples skip the two-tone
and the drift, whose rows hold at the corners alone.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lavbiq.errors import MeasurementError  # noqa: E402
from lavbiq.measure import butterworth_deviation, read_columns, two_tone  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")
TOKEN = re.compile(r"@([a-z_0-9]+)@")
FAILURE_MARKS = ("failed", "transient op", "too small", "aborted")
TEMPERATURE = re.compile(r"^\.temp\s+\S+\s*$", re.I | re.M)
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "build/logic/lavbiq_tune_cosim.so"

# Times of the calibration, s. rst_n is released 1 us after the ramp, and
# done must follow within 100 us. The supply is read after done in both
# ranges, once the master has been off for about 10 us.
RELEASE = 2e-6
SEARCH_LIMIT = 100e-6
LO_AT = 112e-6
IDD_HI_FROM = 104e-6
IDD_LO_FROM = 127e-6
NOMINAL_STOP = 137e-6
SAMPLE_STOP = RELEASE + SEARCH_LIMIT + 2e-6

TONES = (95e3, 100e3)
TONE_PEAK = 0.08
SUPPLY = """* supply after done, the high range then the low range
meas tran idd_hi avg i(vdd) from={idd_hi_from} to={lo_at}
meas tran idd_lo avg i(vdd) from={idd_lo_from} to={stop}
let idd_hi_ua = -idd_hi * 1e6
let idd_lo_ua = -idd_lo * 1e6
print idd_hi_ua idd_lo_ua"""
TWOTONE = """alter vlo dc = 0
tran 40n 250u 0 40n
let vout = v(outp) - v(outn)
wrdata twotone.txt vout"""
DRIFT_TEMPERATURES = (-40, 85)

# Mixed run (make mixed): rst_n pulled low for 1 us in the first search,
# then a request at 150 us while a 20 kHz signal runs
MIXED = {"release": RELEASE, "release_edge": RELEASE + 2e-9, "pull": 60e-6, "pull_edge": 60.002e-6,
         "pulled_at": 60.05e-6, "again": 61e-6, "again_edge": 61.002e-6, "request": 150e-6,
         "request_edge": 150.002e-6, "stop": 240e-6, "read_at": 239.99e-6}
MIXED_FIGURES = ("searching_code", "pulled_code", "reset_done_us", "reset_code", "request_done_us", "request_code")


class BenchError(RuntimeError):
    """A simulation failed or printed less than the bench reads."""


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def fill(template, values):
    """The template with every @name@ replaced; a name without a value fails."""
    def replace(match):
        if match.group(1) not in values:
            raise BenchError(f"no value for @{match.group(1)}@")
        return str(values[match.group(1)])
    return TOKEN.sub(replace, template)


def netlist_lines(netlist):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcells = Path(pdk) / STDCELLS
    for path in (netlist, stdcells, COSIM):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    return "".join([
        f".include {netlist}\n",
        f".include {stdcells}\n",
        f".include {ROOT / 'cells/lavbiq_tune_master.spice'}\n",
        f".include {ROOT / 'cells/lavbiq_top.spice'}\n",
        f'.model lavbiq_tune_logic d_cosim simulation="{COSIM}"\n',
    ])


def prepare(folder, deck, header, netlist, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "netlist.spice").write_text(netlist)
    (folder / "run.sp").write_text(fill((ROOT / "benches" / deck).read_text(), values))
    return folder


def failures(log):
    """Lines of an ngspice log that void its run.

    A gmin or source stepping that fails is no failure while a later
    stepping completes the operating point. Every other failure, every error
    and a transient operating point void the run, because a transient
    operating point can leave a latch or a bias loop in the wrong state.
    """
    found, stepping = [], []
    for line in log.splitlines():
        text = line.lower().strip()
        if "stepping failed" in text:
            stepping.append(line)
        elif "stepping completed" in text:
            stepping = []
        elif text.startswith("error") or any(mark in text for mark in FAILURE_MARKS):
            found.append(line)
    return found + stepping


def simulate(folder):
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    errors = failures(log)
    if run.returncode != 0 or errors:
        raise BenchError(f"{folder.name}: ngspice failed: {(errors or ['exit ' + str(run.returncode)])[0]}")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


# ----------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------

def word_levels(levels, supply):
    """The word's bits, bit 0 first, from the pins' voltages at the end.

    A pin that sits between 20 % and 80 % of the supply is no logic level.
    """
    if len(levels) != 7:
        raise MeasurementError(f"{len(levels)} trim pins read, expected 7")
    bits = []
    for index, level in enumerate(levels):
        if level > 0.8 * supply:
            bits.append(1)
        elif level < 0.2 * supply:
            bits.append(0)
        else:
            raise MeasurementError(f"trim{index} sits at {level:.3f} V, between the logic levels")
    return bits


def code_of(bits):
    """Code (0 to 127) of a word in two's complement about 64, bit 0 first."""
    word = sum(bit << index for index, bit in enumerate(bits))
    return word ^ 0x40


def held_levels(code, supply):
    """The pins' voltages that hold a code, bit 0 first."""
    if not 0 <= code <= 127:
        raise MeasurementError(f"code {code} outside 0 to 127")
    word = code ^ 0x40
    return [supply if word >> index & 1 else 0.0 for index in range(7)]


def response(folder):
    data = read_columns(folder / "ac_response.txt", 6)
    if not np.array_equal(data[:, 0], data[:, 3]):
        raise MeasurementError("the two ranges do not share one frequency axis")
    high = data[:, 1] + 1j * data[:, 2]
    low = data[:, 4] + 1j * data[:, 5]
    return data[:, 0], high, low


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"tune: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sample = "_mismatch" in header
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        print("tune: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2

    try:
        included = netlist_lines(netlist)

        # calibration from the supply ramp
        stop = SAMPLE_STOP if sample else NOMINAL_STOP
        lo_at = LO_AT if not sample else 2 * stop
        reading = "" if sample else SUPPLY.format(idd_hi_from=IDD_HI_FROM, idd_lo_from=IDD_LO_FROM, lo_at=LO_AT, stop=stop)
        calibration = simulate(prepare(folder / "calibration", "tune_calibration.sp", header, included, {
            "release": RELEASE, "release_edge": RELEASE + 2e-9, "stop": stop, "read_at": stop - 10e-9,
            "lo_at": lo_at, "lo_edge": lo_at + 10e-9, "supply_reading": reading}))
        for name in ["done_us"] + [f"bit{index}" for index in range(7)]:
            if name not in calibration:
                raise BenchError(f"the calibration printed no {name}")
        code = code_of(word_levels([calibration[f"bit{index}"] for index in range(7)], supply))
        show("code", code)
        show("done_us", calibration["done_us"])
        if not sample:
            show("idd_hi_ua", calibration["idd_hi_ua"])
            show("idd_lo_ua", calibration["idd_lo_ua"])

        # the tuned filter at the found code
        levels = {f"trim{index}": level for index, level in enumerate(held_levels(code, supply))}
        held = folder / "held"
        simulate(prepare(held, "tune_held.sp", header, included, {**levels, "twotone": "" if sample else TWOTONE}))
        frequency, high, low = response(held)
        deviation_high, cutoff_high = butterworth_deviation(frequency, high)
        deviation_low, cutoff_low = butterworth_deviation(frequency, low)
        show("f3db_hi_khz", cutoff_high / 1e3)
        show("f3db_lo_khz", cutoff_low / 1e3)
        show("ratio", cutoff_low / cutoff_high)
        show("bw_dev_hi_db", deviation_high)
        show("bw_dev_lo_db", deviation_low)
        if not sample:
            data = read_columns(held / "twotone.txt", 2)
            result = two_tone(data[:, 0], data[:, 1], *TONES, 50e-6, 250e-6)
            show("im3_dbc", result["im3_dbc"])
            show("gain_db", 20 * math.log10(min(result["tone_low"], result["tone_high"]) / TONE_PEAK))

        # drift of a part calibrated at 27 C
        if corner == "tt" and not sample:
            if len(TEMPERATURE.findall(header)) != 1:
                raise BenchError("the header sets no single .temp")
            for temperature in DRIFT_TEMPERATURES:
                drift = folder / f"held_{temperature}".replace("-", "m")
                simulate(prepare(drift, "tune_held.sp", TEMPERATURE.sub(f".temp {temperature}", header),
                                 included, {**levels, "twotone": ""}))
                frequency, high, _ = response(drift)
                _, moved = butterworth_deviation(frequency, high)
                side = "cold" if temperature < 0 else "hot"
                show(f"drift_{side}_pct", 100 * (moved / cutoff_high - 1))

        # rst_n during a search and a request while running, on request only
        if os.environ.get("LAVBIQ_TUNE_MIXED") == "1" and corner == "tt" and not sample:
            mixed = simulate(prepare(folder / "mixed", "tune_mixed.sp", header, included, MIXED))
            for name in MIXED_FIGURES:
                if name not in mixed:
                    raise BenchError(f"the mixed run printed no {name}")
                show(f"mixed_{name}", mixed[name])
    except (BenchError, MeasurementError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
