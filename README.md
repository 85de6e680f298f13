# Lavbiq

Lavbiq is a fourth-order Butterworth Gm-C anti-aliasing filter for IHP SG13G2 on the 1.2 V core supply. It sits between a sensor front end and a column ADC, is driven from a 1 kohm differential source and drives the ADC's two 2 pF sampling capacitors. A static pin `lo` selects the high range (-3 dB near 192 kHz) or the low range (exactly half). Nothing is trimmed.

The filter is two cascaded biquads of one design. Every transconductor in both biquads is the same cell: an NMOS pair with an rppd degeneration resistor, folded into PMOS cascodes over cascoded NMOS sinks. Its Gm is the inverse of the degeneration resistor plus a MOS term that a constant-gm bias ties to another rppd resistor, so the cutoff follows 1/(R C) of two kit passives, and Q, cutoff and range are set by capacitor ratios alone. A switched cap_cmim bank at every integrating node doubles the node's capacitance for the low range. The whole filter is drawn (`layout/lavbiq.py`): biquad A, biquad B and the bias as blocks of their own, assembled into the top `lavbiq`, and every whole-filter figure is simulated on the extracted top.

A Python model (package `lavbiq`, numpy and scipy) predicts the yield, yield loss, overkill and defect level of a short production test from biquad B Monte Carlo samples, without a Monte Carlo of the whole filter. The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

The signal path and the shared bias are shown below.

```
                 lo (static, 1 = low range)
          +------------+-----------------+
 inp --+  |  biquad A  |     biquad B    |   +-- outp --||-- 2 pF
       +->|  Q 0.541   |---> Q 1.307 ----|---+
 inn --+  |            |                 |   +-- outn --||-- 2 pF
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

Every block is drawn by `layout/lavbiq.py` with the kit's PCells. The sizes of the drawn blocks are given in the table below (from the `signoff run` of each configuration in the CI run of section 2).

| Drawn block | Size (um) | Area (um2) | Configuration |
|---|---|---|---|
| Biquad A | 599.9 x 509.2 | 305,440 | `signoff/biquad_a.toml` |
| Biquad B | 599.9 x 509.2 | 305,440 | `signoff/biquad.toml` |
| Bias | 186.2 x 227.2 | 42,314 | `signoff/bias.toml` |
| Filter (top) | 1420.0 x 509.2 | 723,000 | `signoff/top.toml` |

## 2. Results

The figures below come from the `.ci/run` of revision 4a4b309 on a fresh clone with `../shared` beside it and an empty HOME, whose five configurations all ended SIGNOFF PASS (the CI run). They are extracted figures: every whole-filter bench simulates the drawn top with its capacitance extracted by `signoff`, and signoff marks every row of `signoff/lavbiq.toml` met on the extracted netlist. The corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 85 C), slow_cold (the same at -40 C), fast (ff, bcs passives, 1.32 V, -40 C) and fast_hot (ff, wcs passives, 1.08 V, 85 C).

| Row | Limit | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| High-range -3 dB frequency (kHz) | 150 to 250 | 192.5 | 155.5 | 161.7 | 241.7 | 157.0 |
| Low to high cutoff ratio | 0.485 to 0.515 | 0.5004 | 0.4999 | 0.4965 | 0.5008 | 0.5002 |
| IM3, 95 and 100 kHz, high range (dBc) | -40 or lower (stretch -46) | -58.9 | -59.0 | -49.6 | -56.9 | -59.4 |
| Passband gain at the tones, worse tone (dB) | -1.5 to 0.5 | -0.44 | -0.63 | -0.54 | -0.37 | -0.60 |
| Worst CMFB phase margin, four loops, both ranges (deg) | 50 or more | 69.3 | 71.5 | 70.6 | 66.7 | 71.5 |
| Start-up, worse of a 1 us and a 1 ms ramp (us) | 100 or less | 22.8 | 24.4 | 26.6 | 22.0 | 21.6 |
| Tail headroom (mV) | 0 or more | 44.8 | 54.7 | 14.1 | 29.9 | 50.8 |
| Input pair headroom (mV) | 0 or more | 531.5 | 319.0 | 542.8 | 758.4 | 320.5 |
| Folding source headroom (mV) | 0 or more | 30.1 | 27.1 | 12.0 | 30.8 | 34.3 |
| Cascode headroom (mV) | 0 or more | 100.2 | 48.6 | 151.7 | 113.3 | 24.4 |
| Sink headroom (mV) | 0 or more | 47.9 | 57.8 | 47.9 | 38.9 | 42.3 |
| Start-up leg current (% of core) | 1 or less | 0.009 | 0.024 | 0.00002 | 0.001 | 0.37 |
| Butterworth deviation, high range (dB) | 0.5 or less | 0.07 | 0.11 | 0.06 | 0.26 | 0.08 |
| Butterworth deviation, low range (dB) | 0.5 or less | 0.14 | 0.03 | 0.06 | 0.23 | 0.06 |
| Model -3 dB frequency against the extracted filter (%) | 3 or less | 0.15 | 0.005 | 0.014 | 0.30 | 0.007 |
| Model cutoff ratio against the extracted filter (%) | 0.3 or less | 0.029 | 0.012 | 0.10 | 0.089 | 0.009 |

The rows held at one corner or over mismatch are given in the next table, from the same run.

| Row | Limit | Figure |
|---|---|---|
| Output noise, 1 to 200 kHz, tt (uV rms) | 250 or less | 176.1 |
| Output offset sigma at 1.08 V, 85 C, 30 samples (mV) | 8 or less | 2.39 (tt), 2.40 (slow), 2.36 (fast) |
| Supply current at tt, high and low range (uA) | 260 or less | 232.6, 232.6 |
| IM3, 47.5 and 50 kHz, low range, tt (dBc) | -40 or lower | -59.0 |
| -3 dB frequency at slow, 30 samples (kHz) | 150 to 250 | 154.2 to 156.2 |
| Cutoff ratio at slow, 30 samples, both ranges on one part | 0.485 to 0.515 | 0.49972 to 0.50009 |
| Butterworth deviation at slow, 30 samples, high and low range (dB) | 0.5 or less | 0.16, 0.06 worst |
| Bootstrapped yield at slow, lower end of its 95 % interval (model, %) | 99 or more | 100 |
| Defect level at slow with the guard-banded test (model, %) | 0.5 or less (stretch) | 0 |
| DC operating point against the settled start-up (core current, output common mode) | 1 %, 1 mV | 3.0e-5 %, 0.011 mV worst |

Each drawn block is also judged alone in its own configuration of kind analog, with zero DRC errors and an LVS match: biquad A's Q fitted between the source and biquad B, 0.5346 to 0.5428 over the five corners against 0.530 to 0.552, biquad B's Q between biquad A and the loads, 1.2976 to 1.3120 against 1.280 to 1.333, the bias's core current, 1.644 to 2.573 uA against 1.479 to 2.828 uA, and the top's high-range cutoff, 155.5 to 241.7 kHz against 150 to 250 kHz. The whole layout is shown in `doc/lavbiq_layout.png`.

The headroom rows, the start-up leg, the operating-point checks, the Butterworth rows, the model's ratio row, the blocks' own rows and the mismatch rows are the project's own. The typical response, the two-tone spectra, the linearity view and the model's cutoff distribution at `slow`, from `make plots`, are in `doc/`.

## 3. Use

These commands do all the work from a clone with the kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make layout` | Draws biquad A, biquad B, the bias and the top with the kit's PCells into `build/gds/` |
| `make typical` | Runs the filter at tt in both ranges (AC sweep, high-range and low-range two-tone transients), prints the figures, and writes PNG plots to `build/plots/` |
| `make linearity` | Runs the high-range two-tone bench at tt with tones of 80, 160 and 240 mV peak each and the noise bench, and prints IM3 against tone level, the level at -40 dBc and the dynamic range (`build/linearity.txt`, `build/plots/linearity.png`) |
| `make test` | Runs the pytest tests, draws every block, then `signoff run` of `signoff/biquad_a.toml`, `biquad.toml`, `bias.toml`, `top.toml` and `lavbiq.toml`, whole, then prints `signoff/pending`. This is the command that `.ci/run` calls |
| `make yield` | Runs the model bench at `slow` with 1000 biquad samples on six workers and writes its output to `build/yield_slow.txt`. The datasheet records its last run |

`make plots` runs `make linearity`, `make typical`, the filter's `ac` bench with 30 mismatch samples and the model bench at `slow` (`make slow`), then copies the plots and pictures of the layout into `doc/`, where the committed copies were made by it. `make headroom` rewrites `benches/twotone_headroom.inc`, the replica devices of the two-tone bench, after a change to the transconductor or the biquads.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification against the benches over the corners and mismatch, and runs DRC, LVS and extraction of the drawn blocks. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit (`PDK_ROOT`, normally `/opt/pdk`).
- KLayout 0.30 with the kit's PCell library, which `make layout` loads through `KLAYOUT_PATH`.
- Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs them).

`.ci/run` installs what it uses and runs `make test`. The CI run of section 2 took 24 min 29 s of wall time on an 8-core machine, inside the aim of 30 min, of which `make test` took 1465 s: about 2 min for the four block configurations, 1100 s for the rows of `signoff/lavbiq.toml` and 266 s for its two planted faults. The model bench took 8.4 to 9.7 CPU minutes a corner there, against its budget of 10. The latest `.ci/run`, on a fresh clone of revision c149180 (which changed only documents since the CI run of section 2) with `../shared` beside it and an empty HOME, ended with exit 0 and SIGNOFF PASS for all five configurations. It took 29 min 16 s of wall time, inside the aim of 30 min by 44 s, of which `make test` took 1752 s. Its cutoffs, ratios, IM3, noise, supply current, Butterworth deviations, model cutoff errors and model yield equal those of section 2 to the printed digit. The model bench took 9.5 to 11.5 CPU minutes a corner there, over its budget of 10 at `fast` (10.5) and `fast_hot` (11.5).

## 4. Status

Every row of the specification and every row of the project that is built is met at every corner on the extracted top. `signoff/pending` lists only the parts of the cutoff-tuning mode that are not built yet: the transconductor's trim bus, the tuning master, the tuned top, the tuning logic with its flow and planted fault, and the tuning bench with its rows. The planted faults are caught: the start-up fault (`tests/faults/startup_kick_gate.patch`) by the `startup` row, the layout fault (`tests/faults/layout_mirror_half.patch`) by LVS of biquad B, and the model's fault (`tests/faults/bias_mirror_ratio.patch`, which draws the bias core's wide device with half its fingers, in the schematic and the layout) by `model_yield`, with a model yield of 0 % and a cutoff of 139.7 kHz at `slow`.

The design review table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.rst`.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block |
| `layout/` | The klayout.db script that draws every block and assembles the top, and the one that pictures a layout |
| `benches/` | The ngspice decks that `signoff` runs, the stability bench's probe writer, the net check of the probing benches, the generator of the two-tone bench's replica devices, the model bench (`model.py` and its decks `model_*.sp`), and each block's own short bench in `benches/cells/` |
| `lavbiq/` | Measurements made outside ngspice (IM3, Butterworth deviation, section fit, linearity), the lossy biquad equations, the second-order fit, the plots, and the yield model (`samples`, `cascade`, `shorttest`, `model`) |
| `tests/` | pytest tests, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | `lavbiq.toml` (whole filter), `biquad_a.toml`, `biquad.toml`, `bias.toml` and `top.toml` (the drawn blocks alone), the copy of the locked limits, and `pending` |
| `doc/` | Datasheet, design review table, design notes, plots |
