# Lavbiq

Lavbiq is a fourth-order Butterworth Gm-C anti-aliasing filter for IHP SG13G2 on the 1.2 V core supply. It sits between a sensor front end and a column ADC, is driven from a 1 kohm differential source and drives the ADC's two 2 pF sampling capacitors. A static pin `lo` selects the high range (-3 dB near 192 kHz) or the low range (exactly half). Nothing is trimmed.

The filter is two cascaded biquads of one design. Every transconductor in both biquads is the same cell: an NMOS pair with an rppd degeneration resistor, folded into PMOS cascodes over cascoded NMOS sinks. Its Gm is the inverse of the degeneration resistor plus a MOS term that a constant-gm bias ties to another rppd resistor, so the cutoff follows 1/(R C) of two kit passives, and Q, cutoff and range are set by capacitor ratios alone. A switched cap_cmim bank at every integrating node doubles the node's capacitance for the low range. Biquad B is drawn (`layout/biquad_b.py`) and every whole-filter figure is simulated with its extracted netlist.

A Python model (package `lavbiq`, numpy and scipy) predicts the yield, yield loss, overkill and defect level of a short production test from biquad B Monte Carlo samples, without a Monte Carlo of the whole filter. The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

The signal path and the shared bias are shown below.

```
                 lo (static, 1 = low range)
          +------------+-----------------+
 inp --+  |  biquad A  |     biquad B    |   +-- outp --||-- 2 pF
       +->|  Q 0.541   |---> Q 1.307 ----|---+
 inn --+  |            |     (drawn)     |   +-- outn --||-- 2 pF
          +-----+------+--------+--------+
                | nbias, pbias, pcas, ncas, vcm
          +-----+---------------------+
          | bias: constant-gm core,   |---> vcm (common-mode reference for the driver)
          | start-up, mirrors, vcm    |
          +---------------------------+
```

Each biquad holds four transconductors (`lavbiq_gm`), two common-mode feedback amplifiers (`lavbiq_cmfb`), the floating integrating capacitors, grounded common-mode capacitors at the light nodes, and two range banks (`lavbiq_capbank`). The blocks and their ports are listed in the table below.

| Block | File | Ports |
|---|---|---|
| Bias | `cells/lavbiq_bias.spice` | vdd vss nbias pbias pcas ncas vcm |
| Transconductor | `cells/lavbiq_gm.spice` | vdd vss inp inn outp outn cmfb nbias pbias pcas ncas |
| CMFB amplifier | `cells/lavbiq_cmfb.spice` | vdd vss outp outn vcm cmfb nbias pcas |
| Capacitor bank | `cells/lavbiq_capbank.spice` | vdd vss p n lo |
| Biquad A, B | `cells/lavbiq_biquad_a.spice`, `cells/lavbiq_biquad_b.spice` | vdd vss inp inn outp outn lo nbias pbias pcas ncas vcm |
| Filter | `cells/lavbiq.spice` | vdd vss inp inn outp outn lo vcm |

## 2. Results

The figures below come from `signoff run signoff/lavbiq.toml` on this revision, inside the `.ci/run` on a fresh clone whose last line was SIGNOFF OPEN. They are extracted figures: biquad B is simulated from its drawn layout (capacitance only, extracted by `signoff`), biquad A and the bias from their schematics with estimated wire loads. The corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 85 C), slow_cold (the same at -40 C), fast (ff, bcs passives, 1.32 V, -40 C) and fast_hot (ff, wcs passives, 1.08 V, 85 C).

| Row | Limit | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| High-range -3 dB frequency (kHz) | 150 to 250 | 192.4 | 155.2 | 161.4 | 242.0 | 156.6 |
| Low to high cutoff ratio | 0.485 to 0.515 | 0.5005 | 0.5000 | 0.4967 | 0.5009 | 0.5003 |
| IM3, 95 and 100 kHz, high range (dBc) | -40 or lower (stretch -46) | -59.0 | -59.0 | -49.6 | -57.0 | -59.4 |
| Passband gain at the tones, worse tone (dB) | -1.5 to 0.5 | -0.45 | -0.64 | -0.56 | -0.38 | -0.62 |
| Worst CMFB phase margin, four loops, both ranges (deg) | 50 or more | 70.1 | 72.1 | 71.2 | 67.7 | 72.1 |
| Start-up, worse of a 1 us and a 1 ms ramp (us) | 100 or less | 22.2 | 23.9 | 25.9 | 21.5 | 21.2 |
| Tail headroom (mV) | 0 or more | 44.8 | 54.7 | 14.1 | 29.7 | 50.6 |
| Input pair headroom (mV) | 0 or more | 531.7 | 319.3 | 543.1 | 758.7 | 321.1 |
| Folding source headroom (mV) | 0 or more | 30.1 | 27.2 | 12.1 | 30.8 | 34.3 |
| Cascode headroom (mV) | 0 or more | 100.1 | 48.9 | 151.8 | 113.2 | 24.2 |
| Sink headroom (mV) | 0 or more | 47.9 | 57.7 | 47.9 | 39.0 | 42.2 |
| Start-up leg current (% of core) | 1 or less | 0.009 | 0.024 | 0.00002 | 0.001 | 0.37 |
| Butterworth deviation, high range (dB) | 0.5 or less | 0.03 | 0.13 | 0.08 | 0.19 | 0.10 |
| Butterworth deviation, low range (dB) | 0.5 or less | 0.12 | 0.02 | 0.08 | 0.18 | 0.05 |

The rows held at one corner or over mismatch are given in the next table, from the same run.

| Row | Limit | Figure |
|---|---|---|
| Output noise, 1 to 200 kHz, tt (uV rms) | 250 or less | 176.1 |
| Output offset sigma at 1.08 V, 85 C, 30 samples (mV) | 8 or less | 2.96 (tt), 2.96 (slow), 2.93 (fast) |
| Supply current at tt, high and low range (uA) | 260 or less | 232.6, 232.6 |
| IM3, 47.5 and 50 kHz, low range, tt (dBc) | -40 or lower | -59.0 |
| -3 dB frequency at slow, 30 samples (kHz) | 150 to 250 | 154.3 to 155.5 |
| Cutoff ratio at slow, 30 samples | 0.485 to 0.515 | 0.4974 to 0.5038 |
| Butterworth deviation at slow, 30 samples, high and low range (dB) | 0.5 or less | 0.18, 0.05 worst |
| DC operating point against the settled start-up (core current, output common mode) | 1 %, 1 mV | 1.4e-5 %, 0.012 mV worst |

Biquad B alone is judged by `signoff run signoff/biquad.toml`: zero DRC errors, an LVS match, and the Q fitted to its own response between biquad A and the loads, 1.298 to 1.313 over the five corners against a window of 1.280 to 1.333. The drawn block measures 600 by 509 um (305,440 um2), and is shown in `doc/biquad_b_layout.png`.

The headroom rows, the start-up leg, the operating-point checks, the Butterworth rows and the mismatch rows are the project's own. The model rows (model against extracted, from the `model` bench of the `.ci/run` of revision d95c6f6) are: -3 dB agreement 0.37 % (tt), 0.003 % (slow), 0.11 % (slow_cold), 0.61 % (fast), 0.02 % (fast_hot) against 3 %, and bootstrapped yield at `slow` 100 % (lower end of its 95 % interval) against 99 %. The typical response and the two-tone spectra, from `make plots`, are in `doc/response.png`, `doc/twotone.png` and `doc/twotone_lo.png`.

## 3. Use

Three commands do all the work from a clone with the kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make layout` | Draws biquad B with the kit's PCells into `build/gds/lavbiq_biquad_b.gds` |
| `make typical` | Runs the filter at tt in both ranges (AC sweep, high-range and low-range two-tone transients), prints the figures, and writes PNG plots to `build/plots/` |
| `make test` | Runs the pytest tests, draws biquad B, then `signoff run signoff/biquad.toml` and `signoff run signoff/lavbiq.toml`, whole, then prints `signoff/pending`. This is the command that `.ci/run` calls |
| `make yield` | Runs the model bench at `slow` with 1000 biquad samples on six workers and writes its output to `build/yield_slow.txt`. The datasheet records its last run |

`make plots` also runs the filter's `ac` bench with 30 mismatch samples and the model bench at `slow` (`make slow`), then copies the plots and a picture of the layout into `doc/`, where the committed copies were made by it. `make headroom` rewrites `benches/twotone_headroom.inc`, the replica devices of the two-tone bench, after a change to the transconductor or the biquads.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification against the benches over the corners and mismatch, and runs DRC, LVS and extraction of the drawn block. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit (`PDK_ROOT`, normally `/opt/pdk`).
- KLayout 0.30 with the kit's PCell library, which `make layout` loads through `KLAYOUT_PATH`.
- Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs them).

`.ci/run` installs what it uses and runs `make test`. Its last whole run, on a fresh clone of revision d95c6f6 with an empty HOME, took 49 min 28 s of wall time on an 8-core machine, of which `make test` took 2965 s, over the aim of 30 min. The `model` bench at five corners and its planted fault take most of it (design review R9).

## 4. Status

Every row of the specification is met at every corner with biquad B extracted, the model's two rows included, and `signoff/pending` holds one row, the model bench's CPU budget. The model's figures at the five corners are in the datasheet (section 6.3), from the `model` bench of the `.ci/run` of revision d95c6f6: cutoff error 0.003 to 0.61 % (model against extracted), yield at `slow` 100 % at the lower end of its interval. The model bench takes 33.9 to 42.4 CPU minutes a corner in that CI run, and 25.8 at tt when run alone (`signoff sim`), against its budget of 10 a corner, which three attempts have not reached (design review R9). The planted faults are caught: the start-up fault (`tests/faults/startup_kick_gate.patch`) by the `startup` row, the layout fault (`tests/faults/layout_mirror_half.patch`) by LVS, and the model's fault (`tests/faults/bias_mirror_ratio.patch`) by `model_yield`.

The design review table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.rst`.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block |
| `layout/` | The klayout.db script that draws biquad B, and the one that pictures it |
| `benches/` | The ngspice decks that `signoff` runs, the stability bench's probe writer, the generator of the two-tone bench's replica devices, the model bench (`model.py` and its decks `model_*.sp`), and each block's own short bench in `benches/cells/` |
| `lavbiq/` | Measurements made outside ngspice (IM3, Butterworth deviation, section fit), the lossy biquad equations, the second-order fit, the plots, and the yield model (`samples`, `cascade`, `shorttest`, `model`) |
| `tests/` | pytest tests, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | `lavbiq.toml` (whole filter), `biquad.toml` (drawn biquad B), the copy of the locked limits, and `pending` |
| `doc/` | Datasheet, design review table, design notes, plots |
