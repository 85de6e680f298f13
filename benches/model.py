# ----------------------------------------------------------------------
# model.py  Biquad samples at one corner, then the yield model
# ----------------------------------------------------------------------
"""Command bench of the yield model.

Signoff runs it once a corner as ``python3 benches/model.py`` with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_SEED set. It runs
the plain decks benches/model_*.sp in a pool of single-thread ngspice
workers, one folder a deck. The nominal group's start-up state and its DC
operating point come first, because that operating point becomes the
nodesets of the Monte Carlo decks. It writes the sample files that the
model reads, runs ``python3 -m lavbiq.model`` on them and prints its
figures with the bench's own CPU time. It exits non-zero when any
simulation or fit fails.

LAVBIQ_MODEL_SAMPLES (default 200, even) and LAVBIQ_MODEL_WORKERS
(default 2) serve the long run of ``make yield``.
"""

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lavbiq.measure import MeasurementError, cutoff, read_columns, section, tone_phasors   # noqa: E402

MEMBERS = ("a", "b")
# tone pairs of each row, as model_twotone.sp applies them
GRID_TONES = (((90e3, 95e3), (100e3, 105e3)), ((90e3, 95e3), (100e3, 105e3)), ((85e3, 90e3), (95e3, 100e3)))
GRID_WINDOW = (30e-6, 230e-6)
# Sections are fitted to where they fall 10 dB. Cascaded, such fits of the
# two biquads in the filter gave its cutoff within 0.03 % and its range
# ratio within 0.04 % at the five corners, against 0.21 % and 0.42 % for
# fits to 20 dB (the filter's own sections, nominal).
FIT_FLOOR_DB = 10

# Levels above the blocks that signoff hands over, with the levels that
# each instantiates
LEVELS = {"lavbiq_biquad_a": (), "lavbiq": ("lavbiq_biquad_a",)}
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)

# print and meas lines; meas adds its window after the value
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(\s|$)")

# Sections with mismatch twins; the diode and bond-pad lines stay as given.
MISMATCH = re.compile(r"^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", re.I)
SEED = re.compile(r"\bseed=\d+", re.I)


class BenchError(RuntimeError):
    """A deck failed or printed less than the bench needs."""


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

def mismatch_header(text, seed):
    """The corner's header with mismatch sections and the given seed.

    Decks that share a seed repeat one another's draws, so each Monte Carlo
    deck gets its own fixed seed, derived from the one signoff hands over.
    """
    lines, found, seeded = [], set(), False
    for line in text.splitlines():
        match = MISMATCH.match(line)
        if match:
            line = f"{match.group(1)}{match.group(3)}_mismatch"
            found.add(match.group(2).lower())
        if SEED.search(line):
            line = SEED.sub(f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if not {"moslv", "res", "cap"} <= found or not seeded:
        raise BenchError("the header has no MOS, rppd and cap_cmim sections or no seed to replace")
    return "\n".join(lines) + "\n"


def schematic_levels(netlist_text, cell):
    """Schematic files that a deck of cell needs beside the netlist, lowest level first.

    A level that the netlist defines is taken from the netlist, and so are
    the levels below it.
    """
    if cell in {name.lower() for name in SUBCKT.findall(netlist_text)}:
        return []
    if cell not in LEVELS:
        raise BenchError(f"the netlist does not define {cell}, and it has no schematic level above the blocks")
    files = []
    for level in LEVELS[cell]:
        files += [path for path in schematic_levels(netlist_text, level) if path not in files]
    return files + [ROOT / "cells" / f"{cell}.spice"]


def prepare(folder, deck, header, netlist, levels=(), nodesets=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "model_group.spice").write_text((ROOT / "benches/model_group.spice").read_text())
    if nodesets is not None:
        (folder / "nodeset.spice").write_text(nodesets)
    (folder / "netlist.spice").write_text("".join(f".include {path}\n" for path in [netlist, *levels]))
    (folder / "run.sp").write_text((ROOT / "benches" / deck).read_text())
    return folder


def simulate(folder):
    """Runs run.sp in its folder and returns its log."""
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or errors:
        raise BenchError(f"{folder.name}: ngspice failed: {(errors or ['exit ' + str(run.returncode)])[0]}")
    return log


def printed(log, folder):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


# ----------------------------------------------------------------------
# Nodesets
# ----------------------------------------------------------------------

def operating_point(path):
    """Node voltages of an ASCII raw file of one operating point, by name."""
    try:
        text = Path(path).read_text()
        listed = text.split("\nVariables:")[1].split("\nValues:")[0].strip().splitlines()
        names = [line.split()[1] for line in listed]
        values = [float(value) for value in text.split("\nValues:")[1].split()[1:]]
    except (IndexError, ValueError) as error:
        raise MeasurementError(f"{path}: not an operating point raw file ({error})") from error
    if not names or len(values) != len(names):
        raise MeasurementError(f"{path}: {len(names)} variables but {len(values)} values")
    return dict(zip(names, values))


def nodesets(point, groups=1, whole=False):
    """Nodeset lines that repeat group x0's node voltages on groups x0 to x(groups-1).

    Internal nodes of compact models (names with '#') and branch currents
    are always left out, because a nodeset cannot name them. Unless whole
    is set, so are the nodes inside kit devices (the cap_cmim series node
    '1', the rppd thermal node 'dt'), the extraction's unlabelled nets
    ('net_...') and the range banks' switch drive, which takes another
    state in each range. ngspice checks every nodeset against every node
    at each Newton step from a nodeset, so the full set cost about 1 s a
    step on ten biquads.
    """
    lines = []
    for name, value in point.items():
        if not name.startswith("v(x0.") or "#" in name:
            continue
        node = name[len("v(x0."):-1]
        parts = node.split(".")
        bank = [part for part in parts if part.startswith("xbank")]
        inner = (parts[-1] in ("1", "dt") or any(part.startswith("net_") for part in parts)
                 or bank and "plate" not in parts[-1])
        if whole or not inner:
            lines += [f".nodeset v(x{group}.{node})={value:.6g}" for group in range(groups)]
    if not lines:
        raise MeasurementError("the nominal operating point has no node of group x0")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Monte Carlo decks
# ----------------------------------------------------------------------

def responses(path, count):
    """Frequency and the complex responses of a wrdata file of count vectors."""
    data = read_columns(path, 3 * count)
    frequency = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, 3 * index], frequency):
            raise MeasurementError(f"{path}: the responses do not share one frequency axis")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def alive(name, *gains):
    """A bias left in its zero-current state gives a DC gain near zero."""
    for gain in gains:
        if not 0.9 < gain < 1.05:
            raise BenchError(f"{name}: DC gain {gain:.4g}, so its bias did not start at the operating point")


def monte_carlo_rows(folder, log, group):
    """Rows of the two members of one deck's group, both ranges and the offset."""
    values = printed(log, folder)
    frequency_hi, high = responses(folder / "ac_hi.txt", len(MEMBERS))
    frequency_lo, low = responses(folder / "ac_lo.txt", len(MEMBERS))
    rows = []
    for index, member in enumerate(MEMBERS):
        name = f"vos_{member}"
        if name not in values:
            raise BenchError(f"{folder.name}: the deck printed no {name}")
        k_hi, f0_hi, q_hi = section(frequency_hi, 1, high[index], FIT_FLOOR_DB)
        k_lo, f0_lo, q_lo = section(frequency_lo, 1, low[index], FIT_FLOOR_DB)
        alive(f"{folder.name}, member {member}", k_hi, k_lo)
        rows.append((group, index, k_hi, f0_hi, q_hi, k_lo, f0_lo, q_lo, values[name]))
    return rows


def fallbacks(log):
    """(gmin or source stepping, transient) when Newton from the nodesets failed."""
    text = log.lower()
    return "gmin stepping" in text or "source stepping" in text, "transient op finished" in text


# ----------------------------------------------------------------------
# Two-tone grid, noise and the whole filter
# ----------------------------------------------------------------------

def im3_coefficients(time_axis, source, output, low, high, window=GRID_WINDOW):
    """(lower, upper) third-order coefficients of a two-tone record, 1/V^2.

    lower is the output phasor at 2 low - high over P(low)^2 conj(P(high))
    of the input phasors, upper the one at 2 high - low over
    P(high)^2 conj(P(low)), so a memoryless a3 x^3 gives 3 a3 / 4 for both.
    """
    tones = tone_phasors(time_axis, source, (low, high), *window)
    products = tone_phasors(time_axis, output, (2 * low - high, 2 * high - low), *window)
    if np.min(np.abs(tones)) <= 1e-6 * np.max(np.abs(tones)):
        raise MeasurementError("an input tone is missing")
    return (products[0] / (tones[0] ** 2 * np.conj(tones[1])),
            products[1] / (tones[1] ** 2 * np.conj(tones[0])))


def grid_rows(folder):
    frequency, fits = responses(folder / "grid_ac.txt", len(GRID_TONES))
    points = [(row, low, high) for row, pairs in enumerate(GRID_TONES) for low, high in pairs]
    # time, then input and output of each point, every vector with its own time column
    data = read_columns(folder / "grid_tran.txt", 4 * len(points))
    time_axis = data[:, 0]
    sections = []
    for row in range(len(GRID_TONES)):
        gain, f0, quality = section(frequency, 1, fits[row], FIT_FLOOR_DB)
        alive(f"{folder.name}, row {row}", gain)
        sections.append((quality, f0))
    rows = []
    for index, (row, low, high) in enumerate(points):
        lower, upper = im3_coefficients(time_axis, data[:, 4 * index + 1], data[:, 4 * index + 3], low, high)
        rows.append((row, *sections[row], low, high, lower.real, lower.imag, upper.real, upper.imag))
    return rows


def noise_rows(folder):
    data = read_columns(folder / "noise.txt", 4)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasurementError("noise.txt: the two spectra do not share one frequency axis")
    alive(f"{folder.name}, biquad B", data[0, 1] / data[0, 3])
    return [(row[0], row[1], row[3]) for row in data]


def filter_cutoffs(folder):
    """High-range and low-range -3 dB frequencies of the transistor filter, Hz."""
    frequency, (high, low) = responses(folder / "filter.txt", 2)
    alive(f"{folder.name}, whole filter", abs(high[0]), abs(low[0]))
    found = []
    for response in (high, low):
        magnitude_db = 20 * np.log10(np.abs(response))
        found.append(cutoff(frequency, magnitude_db, magnitude_db[0]))
    return found


def write_csv(path, comment, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n{header}\n")
        for row in rows:
            handle.write(",".join(f"{value:.10g}" if isinstance(value, float) else str(value) for value in row) + "\n")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    samples = int(os.environ.get("LAVBIQ_MODEL_SAMPLES", "200"))
    workers = int(os.environ.get("LAVBIQ_MODEL_WORKERS", "2"))
    per_deck = len(MEMBERS)
    if samples < 20 * per_deck or samples % per_deck:
        print(f"model: LAVBIQ_MODEL_SAMPLES must be a multiple of {per_deck}, at least {20 * per_deck}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    given = SEED.search(header)
    if not given:
        print("model: the header sets no seed", file=sys.stderr)
        return 1
    base_seed = int(given.group(0).split("=")[1])
    decks = samples // per_deck
    seeds = [1000 * base_seed + index + 1 for index in range(decks)]

    try:
        netlist_text = netlist.read_text()
        jobs = {"seed": prepare(folder / "seed", "model_seed.sp", header, netlist),
                "twotone": prepare(folder / "twotone", "model_twotone.sp", header, netlist,
                                   schematic_levels(netlist_text, "lavbiq_biquad_a")),
                "filter": prepare(folder / "filter", "model_filter.sp", header, netlist,
                                  schematic_levels(netlist_text, "lavbiq")),
                "noise": prepare(folder / "noise", "model_noise.sp", header, netlist),
                "startup": prepare(folder / "startup", "model_startup.sp", mismatch_header(header, seeds[0]), netlist)}
        logs = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            # the start-up state first, the grid (longest) beside it
            running = {key: pool.submit(simulate, jobs[key]) for key in jobs}
            logs["seed"] = running.pop("seed").result()
            jobs["nominal"] = prepare(folder / "nominal", "model_nominal.sp", header, netlist,
                                      nodesets=nodesets(operating_point(jobs["seed"] / "seed.raw"), whole=True))
            logs["nominal"] = pool.submit(simulate, jobs["nominal"]).result()
            start = nodesets(operating_point(jobs["nominal"] / "nominal.raw"))
            for index, seed in enumerate(seeds):
                jobs[("mc", index)] = prepare(folder / f"mc{index:03d}", "model_mc.sp", mismatch_header(header, seed),
                                              netlist, nodesets=start)
                running[("mc", index)] = pool.submit(simulate, jobs[("mc", index)])
            for key, future in running.items():
                logs[key] = future.result()

        rows = []
        for index in range(decks):
            rows += monte_carlo_rows(jobs[("mc", index)], logs[("mc", index)], index)
        startup = printed(logs["startup"], jobs["startup"])
        if not {"started_0a", "started_0b"} <= startup.keys():
            raise BenchError("startup: the deck printed no settled offset")
        # the first two samples, as their deck's operating point gave them
        startup_error = max(abs(rows[0][-1] - startup["started_0a"]), abs(rows[1][-1] - startup["started_0b"]))
        if startup_error > 100e-6:
            raise BenchError(f"startup: offsets {startup_error * 1e6:.1f} uV from the operating point's, "
                             "so the operating point is not the state that the filter starts into")
        grid = grid_rows(jobs["twotone"])
        noise = noise_rows(jobs["noise"])
        transistor_hi, transistor_lo = filter_cutoffs(jobs["filter"])
        transistor_khz = transistor_hi / 1e3
        transistor_ratio = transistor_lo / transistor_hi
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Monte Carlo decks whose Newton from the nodesets failed
    stepped, transient = (sum(found) for found in zip(*(fallbacks(logs[("mc", index)]) for index in range(decks))))
    seed_note = f"seeds {seeds[0]} to {seeds[-1]}"
    write_csv(folder / "biquad_samples.csv", f"biquad B Monte Carlo samples, corner {corner}, {seed_note}",
              "group,member,k_hi,f0_hi_hz,q_hi,k_lo,f0_lo_hz,q_lo,offset_v", rows)
    write_csv(folder / "im3_grid.csv", f"biquad IM3 coefficients, nominal, corner {corner}",
              "row,q,f0_hz,tone_low_hz,tone_high_hz,lower_re,lower_im,upper_re,upper_im", grid)
    write_csv(folder / "noise.csv", f"biquad B noise, nominal, corner {corner}",
              "frequency_hz,output_v_rthz,input_v_rthz", noise)

    model = subprocess.run([sys.executable, "-m", "lavbiq.model", str(folder),
                            "--transistor-khz", f"{transistor_khz:.6f}", "--transistor-ratio", f"{transistor_ratio:.7f}"],
                           cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(model.stdout)
    if model.returncode != 0:
        sys.stderr.write(model.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"startup_offset_error_uv = {startup_error * 1e6:.3f}")
    print(f"f3db_transistor_khz = {transistor_khz:.4f}")
    print(f"ratio_transistor = {transistor_ratio:.5f}")
    print(f"stepped_op_decks = {stepped}")
    print(f"transient_op_decks = {transient}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
