=============================
Lavbiq design review table
=============================

1. Findings
===========

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan, and the plan was fixed (R1 to R10). A second reading of the plan added case C1. The first transistor cut was then reviewed and run at the crossings (R11 to R15), the revised transconductor was reviewed once more (R16 to R19), and the signed-off filter was read and run again (R20 to R23). The plan's cutoff tuning was reviewed before any of it was built (R24 to R28), and each finding was built into the tuning mode. Each finding is listed below with the case that fails, its severity, the fix, and the test or run that covers it. Status figures come from the ``signoff run`` of the five configurations inside the ``.ci/run`` of revision 4a4b309, with the whole filter extracted, unless the entry names another run. The entries of the tuning mode (R24 to R28) cite the CI run of revision 00bbad4 that the README records. The built tuning mode was reviewed again (R29 to R33). None of those fixes is built yet (``signoff/pending``), and R31 is listed below because the datasheet's advice to calibrate again in use rests on it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Tail current sources leave saturation at the signal peak. With 0.2 V overdrive and the tail drain at 0.25 V, the pair's sources dip to about 0.185 V at n1 of biquad B with both tones in phase, at ``slow`` as well as ``slow_cold``.
     - High
     - Current sources at 0.15 V overdrive or less at 27 C and 300 um2 or more of gate, the tail drain placed by the vcm replica, headroom checked at every corner.
     - ``twotone`` prints the lowest Vds - Vdsat of every tail, pair device, folding source, cascode and sink over the two-tone window (rows ``tail_margin``, ``pair_margin``, ``fold_margin``, ``cascode_margin``, ``sink_margin``, 0 or more), and the locked ``im3`` and ``passband_gain`` rows.
     - Met at every corner. Lowest tail margin 14.1 mV at ``slow_cold``.
   * - R2
     - The CMFB loops at the three nodes with only parasitic common-mode capacitance have no phase margin when each amplifier drives the whole PMOS load of two cells.
     - High
     - ``cmfb`` drives one of ten folding units a side, 1 pF of grounded cap_cmim a side at the light nodes, feed-forward capacitors across the sensing resistors, one compensation for all four loops.
     - ``stability`` breaks each of the four CMFB lines in both ranges with a Middlebrook probe, inside the netlist that signoff simulates, so biquad B's loops are those of its extraction (locked ``cmfb_phase_margin``). ``startup`` also steps the input common mode by 50 mV and prints the peak and final disturbance at n1 of biquad A (figures with no limit, 12.5 to 13.1 mV peak and -8.9 to -9.3 mV final over the five corners).
     - Met at every corner (lowest 66.7 deg at ``fast``).
   * - R3
     - A start-up row of "within 1 % of final" passes a dead bias, and one ramp rate misses the slow ramp on which the start-up leg lets go before the core conducts.
     - High
     - ``settle_us`` from the end of the ramp until the core current has risen through half its design value (1.2 uA) and the output common mode is within 10 mV of vcm, the worse of a 1 us and a 1 ms ramp.
     - ``startup`` (locked ``startup`` row, project row ``startup_leg``), and the planted fault ``fault_startup``, whose kick device takes its gate from the wrong node.
     - Met at every corner (at most 26.6 us). The planted fault fails the ``startup`` row.
   * - R4
     - The model scales biquad B to A with the lossless Q = sqrt(C2/C1), which puts the model's -3 dB frequency 4.5 % low at tt.
     - High
     - Scale with the lossy biquad equations. ``lavbiq.biquad`` carries them and is tested on a round trip with 5 % loss.
     - ``tests/test_model.py`` (a biquad with a known 5 % loss scaled to A matches the analytic A within 0.1 %, and the lossless mapping misses it), and the locked ``model_f3db_error`` row at every corner.
     - Met. The model's cutoff is within 0.005 to 0.30 % of the extracted filter's over the five corners (model against extracted, datasheet section 7.3).
   * - R5
     - The passband gain budget counted only the sensing resistors. With 2 % output conductance a cell the tones lose 1.64 dB.
     - High
     - The folded cascode output leaves 0.2 % of Gm a cell (R11, R16), so the node loss is mostly the sensing resistors' 2.1 %.
     - Locked ``passband_gain`` row, and ``gain_dc_db`` printed by ``ac``.
     - Loss 2.48 % at tt from the section fits (tuning runs with B extracted). Passband gain met at every corner (lowest -0.63 dB at ``slow``).
   * - R6
     - The high-range cutoff had no room at ``fast`` once the rppd temperature coefficient is counted.
     - Medium
     - Design centre moved to the geometric centre of the corner span, 192.4 kHz at tt, the pair at the core device's current density and finger width.
     - Locked ``f3db_high`` row at every corner, the project row ``f3db_high_mismatch`` (30 samples at ``slow``), and the crossing runs (section 2).
     - Met, 155.5 to 241.7 kHz, and 154.2 kHz lowest over the mismatch samples.
   * - R7
     - Clamps on the middle plates of a p - C - switch - C - n bank make each half a grounded capacitor when off, so the range switch does nothing.
     - Medium
     - p - switch - C - switch - n, with clamps only on the plates between the switches, active when the bank is off.
     - Locked ``cutoff_ratio`` row at every corner, ``cutoff_ratio_mismatch`` at ``slow``, and the bank alone in both states at ``slow_cold`` (design notes, section 3).
     - Met (0.4965 to 0.5008).
   * - R8
     - The model saw no offset, and its reading of the offset limit was not stated.
     - Medium
     - Each Monte Carlo sample stores its DC output offset, and the model reports the offset sigma against the 8 mV limit.
     - The model bench's ``offset_sigma_mv`` against ``offset`` (30 samples at tt, ``slow`` and ``fast``). Offsets are read at each sample's operating point, found by Newton from the nominal operating point of the corner or else by a 40 us transient, and a start-up from a supply ramp of one bias group a corner must reproduce them within 100 uV (``startup_offset_error_uv``). The yield counts the per-part limits (cutoff, ratio, IM3), as the datasheet says.
     - Met. Model offset sigma 2.78 to 2.92 mV over the five corners (model, 200 samples of biquad B), against 2.36 to 2.40 mV from ``offset`` (extracted top, 30 samples). The start-up check agreed within 0.005 uV.
   * - R9
     - The model bench did not fit its CPU budget.
     - Medium
     - Many biquad instances in one deck, 10 CPU minutes a corner, the model's fault aimed at the yield row.
     - CI time in the README, and the model bench's own time as a figure (``cpu_min``). The model's fault ``fault_model`` is aimed at ``model_yield`` (``slow`` only).
     - Met after R22 (design notes, section 4, items 10 and 11). The bench took 54 to 91 CPU minutes a corner in the CI run of 4d89edd and 33.9 to 42.4 in that of d95c6f6. It now takes 8.4 to 9.7 a corner in the CI run, with five corners and other benches sharing eight cores, and the whole of CI 24 min 29 s.
   * - R10
     - About 100 samples cannot support a 99 % yield or a 0.5 % defect level.
     - Medium
     - At least 200 samples a corner, the yield printed as the lower end of its 95 % interval, a recorded 1000-sample run.
     - ``tests/test_model.py`` (a known yield of 96.63 % is recovered inside its interval), 200 samples a corner in CI, and ``make yield`` (1000 samples at ``slow``).
     - Met. 200 samples a corner in CI. Yield at ``slow`` 100 % at the lower end of its interval. ``make yield`` with 1000 samples also gave 100 % (datasheet section 7.3).
   * - R11
     - The input pair works at the edge of saturation, because its drain sits at its gate's common mode, and no row watches it.
     - High
     - Folded cascode output: the pair's drain sits at the folding node, about 0.25 V below vdd, and the cross-coupled slivers are gone.
     - ``pair_margin`` and the other headroom rows at every corner, the locked ``im3`` row.
     - Met. The pair keeps 319 mV or more at every corner. IM3 is -49.6 dBc at ``slow_cold`` and -56.9 to -59.4 dBc elsewhere.
   * - R12
     - The crossings fail IM3, passband gain and the Butterworth rows (-31.1 dBc at ff with wcs passives, 1.08 V and 85 C).
     - High
     - R11's folded output, and the worst crossing locked as the fifth corner, ``fast_hot``.
     - Every row at ``fast_hot``, and the remaining crossings run again outside CI on the new design (section 2).
     - Met at ``fast_hot`` and at the five crossings of section 2.
   * - R13
     - The ac operating point at ``slow_cold`` is found only through ngspice's transient fallback.
     - Medium
     - Cause found: the core cascode and the start-up both watched vcm, which the core makes (a turning point for the continuation), and series rppd segments added singular inner nodes. The core is cascoded from itself, the start-up watches its own node, and every run has a 1e12 ohm shunt on each node (design notes, item 7).
     - The signoff note on the fallback, which is gone at every corner, and the project rows ``op_core`` and ``op_common_mode``, which compare the operating point with the settled start-up transient.
     - Met. No fallback at any corner or crossing. The operating point agrees to 3.0e-5 % in core current and 0.011 mV in output common mode.
   * - R14
     - The short production test is undefined, so the defect level has no fixed meaning.
     - Medium
     - The short test is a model input, printed with every result.
     - ``tests/test_model.py`` (two test definitions give the hand-computed defect levels of 1/6 and 1/5 on ten parts), and the test definition printed by every model run (datasheet, section 7.2).
     - Met. The tests pass, and every model run prints the test (datasheet section 7.2).
   * - R15
     - A drawn biquad B cannot pass LVS with estimated wire loads inside it.
     - Medium
     - The leaf cells and biquad B hold kit devices only. Biquad A carried the estimated loads until it was drawn too, and now every schematic holds kit devices only (R21).
     - ``signoff/biquad.toml``: DRC, LVS and extraction of biquad B, and its own row ``biquad_b_q``. The planted fault ``fault_layout`` (a mirrored unit that takes its partner's half) must fail LVS.
     - Zero DRC errors, LVS matched, Q 1.298 to 1.312. The planted fault fails LVS.
   * - R16
     - An uncascoded NMOS sink brings a MOS loss of 3.5 to 4.5 % of Gm back to every node.
     - High
     - Cascoded sink. The cascode is 30u/3u, because a 10u/1u cascode at 0.3 V still left 57 nS (design notes, item 4).
     - ``sink_margin`` and ``cascode_margin``, ``passband_gain``, and the Butterworth rows with their mismatch twins at ``slow``.
     - Met. Output conductance 0.18 to 0.26 % of Gm (``benches/cells/gm.sp``, tt, ``slow_cold``, ``fast_hot``). Butterworth deviation at most 0.26 dB.
   * - R17
     - The folding source and the cascode have no room at ``slow`` unless vcm is placed.
     - High
     - vcm set through an rppd tail drain resistor fed by the bias current, ``pcas`` from a folding source replica less an rppd drop, current sources widened to lower their Vdsat (design notes, item 9).
     - ``fold_margin``, ``cascode_margin`` and ``sink_margin`` at the five corners, and the crossing runs.
     - Met. Lowest folding margin 12.0 mV (``slow_cold``), lowest cascode margin 24.4 mV (``fast_hot``).
   * - R18
     - The branch current starves the cascode at ``slow_cold``.
     - Medium
     - Branch current 4.8 uA at 27 C, four N units, 1.5 times the signal peak when cold.
     - Locked ``im3`` at ``slow_cold`` and the cascode's headroom row.
     - Met (-49.6 dBc, cascode margin 151.7 mV at ``slow_cold``).
   * - R19
     - The offset budget left out the folding sources.
     - Medium
     - Every current source 300 um2 of gate or more, except the one folding unit a side on ``cmfb`` (70 um2, R2).
     - Locked ``offset_sigma`` row (30 samples at tt, ``slow`` and ``fast``, 1.08 V and 85 C).
     - Met (at most 2.40 mV).
   * - R20
     - The range ratio under mismatch compares two parts: ``ac`` measured each range on its own filter instance, so over 40 samples at ``slow`` the two cutoffs correlated by 0.011 and the ratio spread 0.4974 to 0.5039.
     - High
     - One instance in every bench that compares the ranges (``ac``, ``biquad_a``, ``biquad_b`` and the model's filter deck), with ``lo`` switched by ``alter`` between two AC analyses, which keeps the run's mismatch.
     - ``cutoff_ratio_mismatch`` (30 samples at ``slow``) on one part in both ranges.
     - Met. Ratio 0.49972 to 0.50009 over the 30 samples, and the two cutoffs correlate by 0.9993 (``signoff sim`` of ``ac`` at ``slow`` with 30 samples, revision 4a4b309).
   * - R21
     - The README and datasheet called the whole-filter figures extracted while signoff marked them met on the schematic, because biquad A, the bias and the leaf blocks were schematics.
     - Medium
     - Biquad A, the bias and the top are drawn (``layout/lavbiq.py``), each with its own configuration of kind analog, and every whole-filter bench simulates the extracted top. Every label follows signoff's status.
     - Signoff's status of every row of ``signoff/lavbiq.toml``, and ``signoff/biquad_a.toml``, ``bias.toml`` and ``top.toml`` (zero DRC errors, LVS match, one row each).
     - Met for the revision of 4a4b309, where every row of ``signoff/lavbiq.toml`` was marked met on the extracted netlist. Since the tuning mode, every whole-filter bench runs the extracted filter inside the tuned top, whose master and kit inverters and buffers are schematics, so signoff marks those rows met on the schematic, and the README and datasheet say so. The four block configurations pass.
   * - R22
     - CI took 35 min 56 s against its aim of 30, and the model bench 22.3 to 28.0 CPU minutes a corner against its budget of 10, with 30 of 40 decks at ``fast_hot`` falling back to the transient operating point.
     - Medium
     - The time was traced to model-card expansion that grows faster than the deck, nodeset checks that grow with its square, and a second operating point in every ``ac``. One bias group a deck with both ranges, true DC nodesets with the bank plates, sweeps only where the fit needs them, and a 10 pA current test (design notes, section 4, items 10 and 11).
     - The bench's ``cpu_min``, ``stepped_op_decks`` and ``transient_op_decks``, and the CI wall time in the README.
     - Met in the CI run: 8.4 to 9.7 CPU minutes a corner, no deck on the transient fallback (one at ``fast_hot`` on gmin stepping), and 24 min 29 s for the whole of CI. The fresh-clone ``.ci/run`` of revision c149180, with the same circuits and benches, took 9.5 to 11.5 CPU minutes a corner, over the budget at ``fast`` (10.5) and ``fast_hot`` (11.5), and 29 min 16 s for the whole of CI. The CI run of revision 00bbad4, with the tuning mode, took 12.6 to 15.0 CPU minutes a corner and 69 min 49 s for the whole of CI, with the tuning bench (about 25 minutes a corner) running last. The budget is not a row of signoff, so nothing failed, and the margin and the CI time are open points (design notes, section 7).
   * - R23
     - The model's range ratio was 1.15 % low at ``slow_cold`` (0.4912 against 0.4969), because the scaling of A from B carried a Gm-proportional loss and not the bank's own loss.
     - Medium
     - The lossy biquad equations carry the bank's loss tangent, taken from each sample of B in both ranges, and the sections are fitted to 10 dB below their DC gain (design notes, section 4, item 12).
     - Project row ``model_ratio_error`` (0.3 % or less at every corner), and a known-answer test of the scaling with a given bank loss.
     - Met. 0.009 to 0.10 % over the five corners, the most at ``slow_cold``.
   * - R24
     - The replica's own input offset (about 1.5 mV sigma for one cell) becomes a Gm error of about 3 % sigma in the calibration, so a part at one sigma tunes to 194 kHz.
     - High
     - The replica's input taps and its connection to the integrating capacitor are reversed together halfway through each window.
     - Tuned cutoff rows over 30 mismatch samples at ``slow`` (tuning bench, ``make tune_mismatch``).
     - Open. The chopping is built (the master's chop phases, in ``cells/lavbiq_tune_master.spice``), but the 30 mismatch samples take about 7.5 CPU hours with the filter extracted, so they are outside CI and have not been run (``signoff/pending``: ``tune_mismatch``; design notes, section 6, item 12).
   * - R25
     - The search truncates, an error of 0 to +1 code step, and the budget's sum of +/- 2.2 % did not close against rows of +/- 2 %.
     - High
     - The threshold half a step above the exact condition so the search rounds, seven bits and a redundant step, the node-loss shift centred at tt, the comparator's offset stored during reset, and rows of 195 to 205 kHz and 97 to 103 kHz with a stretch row at +/- 1 %.
     - Tuned cutoff rows at every corner and over mismatch (tuning bench), and the logic's testbench (every target within half a step).
     - Met at the corners: high range 196.84 to 203.40 kHz and low range 98.86 to 101.42 kHz over the five corners (CI run). The logic's testbench checked 1068 targets across the code range with no miss. The stretch rows of +/- 1 % are missed at four corners (``signoff/pending``: ``tuned_stretch``), and the rows over mismatch are open (R24).
   * - R26
     - Decisions taken while the bias is still starting set a wrong early bit that the search cannot undo (near 210 kHz or 239 kHz at ``fast``).
     - High
     - A wait counted in clock periods and gated by the master's bias-ready output, a redundant step, and the master powered down in its own current paths.
     - The logic's testbench (a late bias-ready delays the first step) and the tuning bench, which starts from the supply ramp.
     - Met. The testbench delays bias-ready by 150 to 300 periods and finds the first step moved to the exact edge. The tuning bench starts every corner from the supply ramp and ends within 83.0 us (82.5 to 83.0 us in the CI run). The master draws 66 nA with en low (``benches/cells/tune_master.sp`` at tt, schematic, master of revision 2fdec54).
   * - R27
     - A fixed window cannot serve a reference clock of 4 to 16 MHz: at 8 MHz the code ends at its end and the cutoff is 256 kHz at tt.
     - High
     - clk_ref is 4.000 MHz +/- 0.1 %, and the tolerance is budgeted.
     - The tuning bench at 4 MHz, and the pin table of the datasheet.
     - Met. The datasheet's pin table gives clk_ref as 4.000 MHz +/- 0.1 %, and the tuning bench runs at 4.000 MHz through a 50 ohm source with 2 ns edges.
   * - R28
     - A reset that needs a clock leaves the default mode with an unknown code at the operating point of every bench, and random in silicon.
     - High
     - Every flop reset asynchronously and released through a two-flop synchroniser, the reset test run with the clock going and held still, and a row in the default-mode benches that reads the trim gates within 10 mV of their rails. The co-simulation shows every logic output at 0 at an operating point (design notes, section 6, item 2), so the reset word is all zeros and only the reset test with the clock held still shows the asynchronous reset.
     - The logic's reset tests and the trim-gate rows.
     - Met. Both reset tests end with no unknown output, and the planted clocked reset (``fault_logic_reset``) gives 20,200 unknowns with the clock held still and is caught. The trim gates sit 0.001 to 2.9 mV from their rails in the default-mode benches (CI run, largest in the supply bench at ``slow``).
   * - R31
     - One trim word drives the filter and the replica, so during a search the filter carries code 64 through the bias wait and then each trial code. At ``slow`` the high-range cutoff falls from 203.4 kHz at the found code to 154.8 kHz at code 64 (``tuned_f3db_high`` and ``f3db_high``, CI run of 9b82145, marked schematic: the filter extracted, the master a schematic), so a re-tune in use, which the datasheet asks for after a change of supply or temperature, disturbs the filter far more than the drift it corrects.
     - High
     - The master gets its own trial word and drivers, and the filter's word is loaded from the found code when done rises (architecture, section 9.7).
     - The logic bench (the filter's word never changes before done), and a mixed run with a 150 kHz tone through a request.
     - Open, not built (``signoff/pending``: ``filter_word``). The datasheet, section 5.3, states that the filter runs on the search's codes during a calibration.
   * - C1
     - With the two banks of each biquad exchanged, the high range is unchanged and the low range peaks by about 2 dB, and no row catches it.
     - Medium
     - ``ac`` prints the largest deviation from a fourth-order Butterworth response in each range, held to 0.5 dB at every corner (rows ``butterworth_high`` and ``butterworth_low``).
     - ``ac``, and the mismatch twins at ``slow``. The exchanged banks were simulated once at tt on a copy of the first cut's cells: ratio 0.482, low-range deviation 2.0 dB.
     - Met (at most 0.26 dB at ``fast``).

2. Runs outside CI
==================

Each block's shortest bench (``benches/cells/bias.sp``, ``gm.sp``, ``capbank.sp``) and the whole filter's ``ac``, ``twotone``, ``twotone_lo`` and ``startup`` were first run once at the five crossings below with ``signoff sim`` on a scratch configuration that includes ``signoff/lavbiq.toml`` and adds the crossings as corners. The whole-filter runs were made with biquad B extracted, the block benches are schematic. ``ss_hv_cold`` takes wcs passives, as the ``slow`` corner does.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - Supply (V)
     - Temperature (C)
   * - ss_hv_cold
     - ss
     - wcs
     - 1.32
     - -40
   * - ss_bcs_hot
     - ss
     - bcs
     - 1.08
     - 85
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08
     - -40
   * - ff_bcs_hot
     - ff
     - bcs
     - 1.08
     - 85
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.32
     - -40

The whole-filter figures at the crossings are given in the next table, biquad B extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hv_cold
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_bcs_hot
     - ff_wcs_cold
   * - High-range -3 dB frequency (kHz)
     - 163.3
     - 226.9
     - 236.4
     - 229.5
     - 165.1
   * - Cutoff ratio
     - 0.4977
     - 0.5013
     - 0.4985
     - 0.5016
     - 0.4995
   * - Butterworth deviation, high and low range (dB)
     - 0.07, 0.04
     - 0.10, 0.12
     - 0.16, 0.07
     - 0.16, 0.18
     - 0.05, 0.06
   * - IM3, high range (dBc)
     - -50.4
     - -63.7
     - -55.4
     - -65.1
     - -51.1
   * - IM3, low range (dBc)
     - -49.6
     - -63.9
     - -55.2
     - -65.3
     - -50.9
   * - Passband gain, worse tone (dB)
     - -0.54
     - -0.45
     - -0.40
     - -0.42
     - -0.52
   * - Lowest headroom: tail, folding source, cascode, sink (mV)
     - 20.5, 24.3, 156.4, 48.3
     - 64.0, 26.9, 17.0, 66.1
     - 22.1, 11.8, 165.6, 52.7
     - 61.1, 34.9, 42.1, 50.4
     - 21.1, 31.2, 99.0, 34.4
   * - Start-up, worse ramp (us)
     - 26.3
     - 21.3
     - 22.6
     - 19.1
     - 22.2
   * - Start-up leg (% of core)
     - 0.00003
     - 0.018
     - 0.00002
     - 0.28
     - 0.002

The block benches gave the figures below at the same crossings (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hv_cold
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_bcs_hot
     - ff_wcs_cold
   * - Bias core current (uA)
     - 1.67
     - 3.28
     - 2.08
     - 3.25
     - 1.69
   * - vcm (V)
     - 0.502
     - 0.587
     - 0.513
     - 0.511
     - 0.432
   * - Cell Gm (uS)
     - 11.27
     - 12.97
     - 13.47
     - 13.11
     - 11.40
   * - Cell output conductance (% of Gm)
     - 0.16
     - 0.30
     - 0.19
     - 0.26
     - 0.16
   * - CMFB phase margin, light and heavy node (deg)
     - 73.6, 73.6
     - 72.6, 70.6
     - 71.0, 69.7
     - 72.3, 70.4
     - 73.3, 73.4
   * - Bank loss angle on, 100 kHz (deg)
     - 0.70
     - 0.14
     - 0.47
     - 0.11
     - 0.42

Two misses were met on the way and mended, both kept as rows: the cascode headroom at ``ss_bcs_hot`` (-11.7 mV before the rebalance of design notes item 9, now 17.0 mV under ``cascode_margin`` at every corner), and the low-range deviation at ``slow_cold`` (design notes, item 6, under ``butterworth_low``). No block stopped working at a crossing. The bank's loss angle with a plate 95 mV below vcm is 4.9 deg at ``ss_hv_cold`` (design notes, section 4).

No project bench runs a tuned code held across supply, or across supply and temperature together: the tuning bench's drift runs move temperature alone, at 1.2 V, so the datasheet limits the tuned cutoffs to the conditions of calibration.

Once the whole filter was drawn, the two crossings with the least margin were run again on the extracted top, ``ss_hv_cold`` (the lowest IM3) and ``ss_bcs_cold`` (the lowest folding headroom), with the same four benches and ``signoff sim`` on revision 04aa6b9 (the netlists of the CI run). Their figures are given in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hv_cold
     - ss_bcs_cold
   * - High-range -3 dB frequency (kHz)
     - 163.6
     - 236.0
   * - Cutoff ratio
     - 0.4975
     - 0.4985
   * - Butterworth deviation, high and low range (dB)
     - 0.06, 0.03
     - 0.23, 0.12
   * - IM3, high and low range (dBc)
     - -50.3, -49.6
     - -55.3, -55.1
   * - Passband gain, worse tone (dB)
     - -0.52
     - -0.39
   * - Lowest headroom: tail, folding source, cascode, sink (mV)
     - 20.4, 24.3, 156.3, 48.3
     - 22.2, 11.8, 165.6, 52.6
   * - Start-up, worse ramp (us), and start-up leg (% of core)
     - 26.8, 0.00003
     - 23.3, 0.00002

Every figure holds its row. Against the runs with only biquad B extracted, the cutoffs moved by 0.4 kHz or less, the ratios by 0.0002, IM3 by 0.1 dB, each headroom by 0.1 mV and the start-up by 0.7 us or less. The Butterworth deviation at ``ss_bcs_cold`` rose from 0.16 and 0.07 dB to 0.23 and 0.12 dB (design notes, section 5, item 2).

