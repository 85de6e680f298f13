# Lavbiq

Lavbiq is a fourth-order Butterworth Gm-C anti-aliasing filter for IHP SG13G2 on the 1.2 V core supply. It sits between a sensor front end and a column ADC, is driven from a 1 kohm differential source and drives the ADC's two 2 pF sampling capacitors. A static pin `lo` selects the high range (-3 dB near 192 kHz untrimmed) or the low range (exactly half). In the tuning mode a 7-bit code on every transconductor's degeneration resistor locks both cutoffs to a 4.000 MHz reference clock, at 200 kHz and 100 kHz. With the tuning logic held in reset the code is the reset code, which gives the untrimmed resistor, and the filter runs in its default mode.

The filter is two cascaded biquads of one design. Every transconductor in both biquads is the same cell: an NMOS pair with an rppd degeneration resistor, folded into PMOS cascodes over cascoded NMOS sinks. Its Gm is the inverse of the degeneration resistor plus a MOS term that a constant-gm bias ties to another rppd resistor, so the cutoff follows 1/(R C) of two kit passives, and Q, cutoff and range are set by capacitor ratios alone. A switched cap_cmim bank at every integrating node doubles the node's capacitance for the low range. The whole filter is drawn (`layout/lavbiq.py`): biquad A, biquad B and the bias as blocks of their own, assembled into the top `lavbiq`, and every whole-filter figure is simulated on the extracted top.

The tuning mode adds a tuning master (a replica transconductor integrating onto a cap_cmim array for 16 clock periods, against a threshold from an rppd reference string), a tuning logic in SystemVerilog that runs a successive-approximation search, and the tuned top `lavbiq_top` that joins them to the filter through kit inverters and buffers.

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
| Transconductor | `cells/lavbiq_gm.spice` | vdd vss inp inn outp outn cmfb nbias pbias pcas ncas trimb0 ... trimb6 |
| CMFB amplifier | `cells/lavbiq_cmfb.spice` | vdd vss outp outn vcm cmfb nbias pcas |
| Capacitor bank | `cells/lavbiq_capbank.spice` | vdd vss p n lo |
| Biquad A, B | `cells/lavbiq_biquad_a.spice`, `cells/lavbiq_biquad_b.spice` | vdd vss inp inn outp outn lo nbias pbias pcas ncas vcm trimb0 ... trimb6 |
| Filter | `cells/lavbiq.spice` | vdd vss inp inn outp outn lo vcm trimb0 ... trimb6 nbias pbias pcas ncas |
| Tuning master | `cells/lavbiq_tune_master.spice` | vdd vss nbias pbias pcas ncas vcm trimb0 ... trimb6 en reset chop strobe ready cmp |
| Tuned filter | `cells/lavbiq_top.spice` | vdd vss inp inn outp outn lo vcm clk_ref rst_n tune done trim0 ... trim6 |
| Tuning logic | `logic/lavbiq_tune.sv` | clk rst_n tune ready cmp trim[6:0] en reset chop strobe done |

The filter's blocks are drawn by `layout/lavbiq.py` with the kit's PCells, the trim switches inside every transconductor and the trim bus on seven straight lines through both biquads to the top's left edge. The tuning master and the tuned top are schematics, and the tuning logic is taken through the kit's OpenROAD flow as a block of its own. The sizes of the drawn blocks are given in the table below (from the `signoff run` of each configuration in the CI run of section 2).

| Drawn block | Size (um) | Area (um2) | Configuration |
|---|---|---|---|
| Biquad A | 602.7 x 517.6 | 311,950 | `signoff/biquad_a.toml` |
| Biquad B | 602.7 x 517.6 | 311,950 | `signoff/biquad.toml` |
| Bias | 186.2 x 227.2 | 42,314 | `signoff/bias.toml` |
| Filter (top) | 1425.6 x 517.6 | 737,868 | `signoff/top.toml` |

## 2. Results

The figures below come from the `.ci/run` of revision 00bbad4 on a fresh clone with `../shared` beside it and an empty HOME, whose five configurations all ended SIGNOFF PASS (the CI run). Every whole-filter bench simulates the drawn top with its capacitance extracted by `signoff`, inside the tuned top `lavbiq_top`. signoff marks these rows met on the schematic, because the tuned top's tuning master and its kit inverters and buffers are simulated from their SPICE netlists, while the filter itself is the extracted one. The default-mode rows run with the tuning logic co-simulated and held in reset. The corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 85 C), slow_cold (the same at -40 C), fast (ff, bcs passives, 1.32 V, -40 C) and fast_hot (ff, wcs passives, 1.08 V, 85 C).

| Row | Limit | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| High-range -3 dB frequency (kHz) | 150 to 250 | 192.4 | 154.8 | 161.5 | 241.7 | 156.7 |
| Low to high cutoff ratio | 0.485 to 0.515 | 0.5005 | 0.5000 | 0.4967 | 0.5010 | 0.5003 |
| IM3, 95 and 100 kHz, high range (dBc) | -40 or lower (stretch -46) | -58.9 | -58.9 | -49.6 | -56.8 | -59.3 |
| Passband gain at the tones, worse tone (dB) | -1.5 to 0.5 | -0.44 | -0.63 | -0.55 | -0.37 | -0.60 |
| Worst CMFB phase margin, four loops, both ranges (deg) | 50 or more | 68.3 | 70.6 | 69.7 | 65.5 | 70.5 |
| Start-up, worse of a 1 us and a 1 ms ramp (us) | 100 or less | 25.8 | 27.8 | 30.2 | 25.1 | 23.9 |
| Tail headroom (mV) | 0 or more | 44.3 | 54.2 | 13.8 | 30.1 | 49.3 |
| Input pair headroom (mV) | 0 or more | 532.0 | 319.4 | 543.1 | 758.3 | 322.2 |
| Folding source headroom (mV) | 0 or more | 30.1 | 27.2 | 12.1 | 30.8 | 34.0 |
| Cascode headroom (mV) | 0 or more | 99.6 | 49.0 | 151.4 | 113.4 | 22.8 |
| Sink headroom (mV) | 0 or more | 47.8 | 57.7 | 47.9 | 38.9 | 42.2 |
| Start-up leg current (% of core) | 1 or less | 0.009 | 0.024 | 0.00002 | 0.001 | 0.37 |
| Butterworth deviation, high range (dB) | 0.5 or less | 0.07 | 0.12 | 0.07 | 0.26 | 0.09 |
| Butterworth deviation, low range (dB) | 0.5 or less | 0.14 | 0.02 | 0.07 | 0.23 | 0.05 |
| Model -3 dB frequency against the extracted filter (%) | 3 or less | 0.22 | 0.09 | 0.06 | 0.38 | 0.07 |
| Model cutoff ratio against the extracted filter (%) | 0.3 or less | 0.026 | 0.0005 | 0.10 | 0.085 | 0.0004 |
| Trim gate from its rail, default mode, worst bench (mV) | 10 or less | 2.42 | 2.90 | 1.69 | 1.76 | 2.08 |
| Gm at code 0 over the reset code (transconductor, schematic) | 1.33 or more | 1.469 | 1.461 | 1.468 | 1.476 | 1.467 |
| Gm at code 127 over the reset code (transconductor, schematic) | 0.78 or less | 0.770 | 0.775 | 0.771 | 0.767 | 0.772 |
| Tuned high-range -3 dB frequency (kHz) | 195 to 205 (stretch 198 to 202) | 200.4 | 203.4 | 202.8 | 196.8 | 202.1 |
| Tuned low-range -3 dB frequency (kHz) | 97 to 103 (stretch 99 to 101) | 100.3 | 101.4 | 100.4 | 98.9 | 100.9 |
| Tuned IM3, high range (dBc) | -40 or lower | -58.4 | -55.9 | -46.6 | -59.9 | -56.4 |
| Tuned Butterworth deviation, high and low range (dB) | 0.5 or less | 0.12, 0.19 | 0.29, 0.35 | 0.25, 0.16 | 0.08, 0.06 | 0.29, 0.37 |
| Calibration, release of rst_n to done (us) | 100 or less | 82.5 | 82.5 | 83.0 | 82.5 | 82.5 |
| Found code | | 56 | 17 | 24 | 109 | 20 |

The rows held at one corner or over mismatch are given in the next table, from the same run.

| Row | Limit | Figure |
|---|---|---|
| Output noise, 1 to 200 kHz, tt (uV rms) | 250 or less | 176.0 |
| Output offset sigma at 1.08 V, 85 C, 30 samples (mV) | 8 or less | 2.48 (tt), 2.48 (slow), 2.46 (fast) |
| Supply current at tt, high and low range (uA) | 260 or less | 232.7, 232.6 |
| Supply current after a calibration at tt, high and low range (uA) | 260 or less | 232.7, 232.6 |
| IM3, 47.5 and 50 kHz, low range, tt (dBc) | -40 or lower | -59.0 |
| -3 dB frequency at slow, 30 samples (kHz) | 150 to 250 | 153.6 to 155.0 |
| Cutoff ratio at slow, 30 samples, both ranges on one part | 0.485 to 0.515 | 0.49992 to 0.50016 |
| Butterworth deviation at slow, 30 samples, high and low range (dB) | 0.5 or less | 0.17, 0.06 worst |
| Bootstrapped yield at slow, lower end of its 95 % interval (model, %) | 99 or more | 100 |
| Defect level at slow with the guard-banded test (model, %) | 0.5 or less (stretch) | 0 |
| DC operating point against the settled start-up (core current, output common mode) | 1 %, 1 mV | 7.6e-6 %, 0.012 mV worst |
| Tuning logic: checked targets, misses, failures, unknown outputs in both reset tests | 1057 or more targets, 0 otherwise | 1068, 0, 0, 0, 0 |
| Tuning logic routed: DRC and antenna violations, setup and hold slack at slow and fast with 5 % derate (ns) | 0, 0, 0 or more | 0, 0, 123.09 and 0.272 (slow), 124.23 and 0.115 (fast) |
| Drift of a part tuned at 1.2 V and 27 C, run at -40 C and 85 C at 1.2 V, high range (printed) | none | +1.95 %, -2.26 % |

Each drawn block is also judged alone in its own configuration of kind analog, with zero DRC errors and an LVS match: biquad A's Q fitted between the source and biquad B, 0.5343 to 0.5425 over the five corners against 0.530 to 0.552, biquad B's Q between biquad A and the loads, 1.2960 to 1.3107 against 1.280 to 1.333, the bias's core current, 1.644 to 2.573 uA against 1.479 to 2.828 uA, and the top's high-range cutoff, 154.8 to 241.8 kHz against 150 to 250 kHz. The whole layout is shown in `doc/lavbiq_layout.png`.

The headroom rows, the start-up leg, the operating-point checks, the Butterworth rows, the model's ratio row, the blocks' own rows, the mismatch rows, the trim rows and every row of the tuning mode are the project's own. The tuned rows over 30 mismatch samples at `slow` are not part of CI and have not been run (`make tune_mismatch`, `signoff/pending`), and the tuned stretch rows of +/- 1 % are missed at `slow`, `slow_cold`, `fast` and `fast_hot`. The typical response, the two-tone spectra, the linearity view and the model's cutoff distribution at `slow`, from `make plots`, are in `doc/`.

## 3. Use

These commands do all the work from a clone with the kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make layout` | Draws biquad A, biquad B, the bias and the top with the kit's PCells into `build/gds/` |
| `make typical` | Runs the filter at tt in both ranges (AC sweep, high-range and low-range two-tone transients), prints the figures, and writes PNG plots to `build/plots/` |
| `make linearity` | Runs the high-range two-tone bench at tt with tones of 80, 160 and 240 mV peak each and the noise bench, and prints IM3 against tone level, the level at -40 dBc and the dynamic range (`build/linearity.txt`, `build/plots/linearity.png`) |
| `make test` | Runs the pytest tests, draws every block, then `signoff run` of `signoff/biquad_a.toml`, `biquad.toml`, `bias.toml`, `top.toml` and `lavbiq.toml`, whole, then prints `signoff/pending`. This is the command that `.ci/run` calls |
| `make yield` | Runs the model bench at `slow` with 1000 biquad samples on six workers and writes its output to `build/yield_slow.txt`. The datasheet records its last run |
| `make cosim` | Builds the tuning logic for ngspice's co-simulation with Verilator (`build/logic/lavbiq_tune_cosim.so`), which every whole-filter bench loads |
| `make mixed` | Runs the tuning bench at tt with the mixed run: rst_n pulled low during the first search, then a request while the filter carries a 20 kHz signal (`build/mixed_tt.txt`) |
| `make tune_mismatch` | Runs the tuning bench at `slow` over 30 fixed-seed mismatch samples, each a calibration of the extracted filter (several CPU hours, outside CI) |

`make plots` runs `make linearity`, `make typical`, the filter's `ac` bench with 30 mismatch samples and the model bench at `slow` (`make slow`), then copies the plots and pictures of the layout into `doc/`, where the committed copies were made by it. `make headroom` rewrites `benches/twotone_headroom.inc`, the replica devices of the two-tone bench, after a change to the transconductor or the biquads.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification against the benches over the corners and mismatch, and runs DRC, LVS and extraction of the drawn blocks. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit (`PDK_ROOT`, normally `/opt/pdk`).
- KLayout 0.30 with the kit's PCell library, which `make layout` loads through `KLAYOUT_PATH`.
- Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs them).
- Icarus Verilog for the tuning logic's testbenches, and Verilator with g++ for its co-simulation library (`.ci/run` installs them).
- Yosys and the stock OpenROAD flow of the kit under `FLOW_HOME`, for the tuning logic's block.

`.ci/run` installs what it uses and runs `make test`. The CI run of section 2 (revision 00bbad4, fresh clone, `../shared` beside it, empty HOME) ended with exit 0 and SIGNOFF PASS for all five configurations. It took 69 min 49 s of wall time on an 8-core machine, over the aim of 30 min by 40 min, of which `make test` took 4181 s: the rows of `signoff/lavbiq.toml` 3350 s and its four planted faults 706 s. The tuning bench alone takes about 25 minutes a corner with the filter extracted (a 20 minute calibration transient and the held runs), and it started only after the model bench, so it sets the length of the run. The model bench took 12.6 to 15.0 CPU minutes a corner there, over its budget of 10 at every corner, with the trim switches in every biquad of its decks and the tuning bench running beside it. The latest fresh-clone `.ci/run`, of revision 9b82145 (the circuits and benches of 00bbad4, the documents changed), ended with exit 0 and SIGNOFF PASS for all five configurations in 73 min 15 s of wall time, over the aim of 30 min by 43 min; `make test` took 4368 s, the rows of `signoff/lavbiq.toml` 3465 s and its planted faults 730 s. There the model bench took 10.9 to 13.9 CPU minutes a corner and the tuning bench 21 to 23 minutes of wall time a corner (its ngspice runs one after another on one thread), against budgets of 10 and 5 CPU minutes. A second fresh-clone `.ci/run`, of revision cd24136 (the same circuits and benches, the pending list and documents changed), also ended with exit 0 and SIGNOFF PASS for all five configurations, in 87 min 32 s; `make test` took 5246 s, the rows 4284 s and the planted faults 800 s, with the model bench at 13.2 to 16.0 CPU minutes a corner and the tuning bench at 27 to 28 minutes a corner, so the length of the run varies by about a fifth between runs of the same benches on this machine. The earlier fresh-clone run of revision c149180, before the tuning mode, took 29 min 16 s.

## 4. Status

Every row of the specification and every built row of the project is met at every corner, with the filter extracted, in the CI run. `signoff/pending` lists what is open: the tuned rows over 30 mismatch samples at `slow`, which are outside CI because each sample is a calibration transient of the extracted filter (`make tune_mismatch`, not run); the tuned stretch rows of +/- 1 %, missed at four corners; the CPU budgets of the model and tuning benches and the CI time of section 3, missed; the fixes of the findings R29 to R33 of the design review of the Lavbiq plan, section 7, on the built tuning mode (the master's capacitor share, a master bench over mismatch with injected offsets, a filter word apart from the search's trial word, a time-out for stuck states, and uniform code steps), none built yet; and the drawn master and tuned core. The planted faults are caught: the start-up fault (`tests/faults/startup_kick_gate.patch`) by the `startup` row, the layout fault (`tests/faults/layout_mirror_half.patch`) by LVS of biquad B, the model's fault (`tests/faults/bias_mirror_ratio.patch`, which draws the bias core's wide device with half its fingers, in the schematic and the layout) by `model_yield`, the search's wrong comparator polarity (`tests/faults/tune_polarity.patch`) by `logic_failures`, and a reset synchroniser that waits for a clock (`tests/faults/tune_clocked_reset.patch`) by `logic_reset_unknowns_still`.

The design review table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.rst`.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block |
| `logic/` | The tuning logic, its self-checking testbench and its reset test |
| `flow/` | The script and configuration that take the tuning logic through the OpenROAD flow |
| `layout/` | The klayout.db script that draws every block and assembles the top, and the one that pictures a layout |
| `benches/` | The ngspice decks that `signoff` runs, the stability bench's probe writer, the net check of the probing benches, the generator of the two-tone bench's replica devices, the model bench (`model.py` and its decks `model_*.sp`), and each block's own short bench in `benches/cells/` |
| `lavbiq/` | Measurements made outside ngspice (IM3, Butterworth deviation, section fit, linearity), the lossy biquad equations, the second-order fit, the plots, and the yield model (`samples`, `cascade`, `shorttest`, `model`) |
| `tests/` | pytest tests, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | `lavbiq.toml` (whole filter), `biquad_a.toml`, `biquad.toml`, `bias.toml` and `top.toml` (the drawn blocks alone), the copy of the locked limits, and `pending` |
| `doc/` | Datasheet, design review table, design notes, plots |
