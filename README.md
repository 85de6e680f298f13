# Lavbiq

Lavbiq is a fourth-order Butterworth Gm-C anti-aliasing filter for IHP SG13G2 on the 1.2 V core supply. It sits between a sensor front end and a column ADC, is driven from a 1 kohm differential source and drives the ADC's two 2 pF sampling capacitors. A static pin `lo` selects the high range (-3 dB near 192 kHz) or the low range (exactly half). Nothing is trimmed.

The filter is two cascaded biquads of one design. Every transconductor in both biquads is the same cell, whose Gm is the inverse of an rppd degeneration resistor plus a MOS term that a constant-gm bias ties to another rppd resistor. The cutoff therefore follows 1/(R C) of two kit passives, and Q, cutoff and range are set by capacitor ratios alone. A switched cap_cmim bank at every integrating node doubles the node's capacitance for the low range.

A Python model that predicts yield loss, overkill and defect level of a short production test from biquad Monte Carlo samples belongs to the project as well. It is not built yet (section 4).

## 1. Block diagram

The signal path and the shared bias are shown below.

```
                 lo (static, 1 = low range)
          +------------+-----------------+
 inp --+  |  biquad A  |     biquad B    |   +-- outp --||-- 2 pF
       +->|  Q 0.541   |---> Q 1.307 ----|---+
 inn --+  |            |                 |   +-- outn --||-- 2 pF
          +-----+------+--------+--------+
                | nbias, pbias, vcm
          +-----+---------------------+
          | bias: constant-gm core,   |---> vcm (common-mode reference for the driver)
          | start-up, mirrors, vcm    |
          +---------------------------+
```

Each biquad holds four transconductors (`lavbiq_gm`), two common-mode feedback amplifiers (`lavbiq_cmfb`), the floating integrating capacitors, grounded common-mode capacitors at the light nodes, and two range banks (`lavbiq_capbank`).

| Block | File | Ports |
|---|---|---|
| Bias | `cells/lavbiq_bias.spice` | vdd vss nbias pbias vcm |
| Transconductor | `cells/lavbiq_gm.spice` | vdd vss inp inn outp outn cmfb nbias pbias |
| CMFB amplifier | `cells/lavbiq_cmfb.spice` | vdd vss outp outn vcm cmfb nbias |
| Capacitor bank | `cells/lavbiq_capbank.spice` | vdd vss p n lo |
| Biquad A, B | `cells/lavbiq_biquad_a.spice`, `cells/lavbiq_biquad_b.spice` | vdd vss inp inn outp outn lo nbias pbias vcm |
| Filter | `cells/lavbiq.spice` | vdd vss inp inn outp outn lo vcm |

## 2. Results

The figures below are schematic figures (transistor netlists with estimated wire loads, no layout) from the `.ci/run` of this revision on a fresh clone, whose `signoff run signoff/lavbiq.toml` ended SIGNOFF OPEN. The corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 85 C), slow_cold (the same at -40 C) and fast (ff, bcs passives, 1.32 V, -40 C). Rows in bold are missed somewhere and stand in `signoff/pending`.

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| High-range -3 dB frequency (kHz) | 150 to 250 | 191.6 | 153.9 | 161.4 | 242.7 |
| Low to high cutoff ratio | 0.485 to 0.515 | 0.5006 | 0.5002 | 0.4998 | 0.5013 |
| **IM3, 95 and 100 kHz, high range (dBc)** | -40 or lower | -44.8 | -48.5 | **-37.0** | **-39.2** |
| IM3, 47.5 and 50 kHz, low range (dBc) | -40 or lower | -44.6 | | | |
| Passband gain at the tones (dB) | -1.5 to 0.5 | -0.80 | -1.33 | -1.10 | -0.42 |
| Output noise, 1 to 200 kHz (uV rms) | 250 or less | 102.1 | | | |
| Output offset sigma at 1.08 V, 85 C, 30 samples (mV) | 8 or less | 1.98 | 1.95 | | 2.00 |
| Supply current, high and low range (uA) | 260 or less | 120.2, 120.2 | | | |
| Worst CMFB phase margin, both ranges (deg) | 50 or more | 69.4 | 73.1 | 71.0 | 65.7 |
| Start-up after a 1 us or 1 ms ramp (us) | 100 or less | 5.3 | 5.1 | 6.2 | 4.8 |
| Tail headroom at the signal peak (mV) | 0 or more | 92.7 | 74.7 | 148.1 | 113.3 |
| Load headroom at the signal peak (mV) | 0 or more | 358.8 | 173.8 | 221.0 | 545.8 |
| Start-up leg current (% of core) | 1 or less | 0.12 | 0.03 | 0.005 | 0.49 |
| **Butterworth deviation, high range (dB)** | 0.5 or less | 0.26 | **0.85** | **0.94** | 0.27 |
| **Butterworth deviation, low range (dB)** | 0.5 or less | 0.05 | **0.57** | **0.63** | 0.41 |

The last five rows are the project's own. The model rows (-3 dB agreement and bootstrapped yield) are not measured yet. The typical response and the two-tone spectra, from `make typical`, are in `doc/response.png`, `doc/twotone.png` and `doc/twotone_lo.png`.

## 3. Use

Two commands do all the work from a clone with the kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make typical` | Runs the filter at tt in both ranges (AC sweep, high-range and low-range two-tone transients), prints the figures, and writes PNG plots to `build/plots/` |
| `make test` | Runs the pytest tests, then `signoff run signoff/lavbiq.toml` whole, then prints `signoff/pending`. This is the command that `.ci/run` calls |

`make plots` copies the typical plots into `doc/`, where the committed copies were made by it.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification against the benches over the corners and mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit (`PDK_ROOT`, normally `/opt/pdk`).
- Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs them).

`.ci/run` installs what it uses and runs `make test`. Its last whole run took 1 min 39 s of wall time on an 8-core machine, of which `make test` took 94 s.

## 4. Status

The whole filter runs on transistors at every corner, and every row is measured except the model's. What is not met or not built is listed, with its reason, in `signoff/pending`:

- IM3 at slow_cold and fast, and the Butterworth deviation at slow and slow_cold, are missed (table above).
- The yield model and its bench, the drawn and extracted biquad B, the three planted faults and the datasheet are not built yet.

The design review table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.rst`.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block |
| `benches/` | The ngspice decks that `signoff` runs, the generator of the stability bench's probed netlist, and each block's own short bench in `benches/cells/` |
| `lavbiq/` | Measurements made outside ngspice (IM3, Butterworth deviation), the lossy biquad equations, the second-order fit and the plots |
| `tests/` | pytest tests, with the project's own inputs in `tests/cases/` |
| `signoff/` | `lavbiq.toml`, the copy of the locked limits, and `pending` |
| `doc/` | Design review table, design notes, plots |
