=============================
Lavbiq design review table
=============================

1. Findings
===========

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan, and the plan was fixed. A second reading of the plan added case C1. Each finding is listed below with the case that fails, its severity, the fix, and the test or run that covers it. Status figures are schematic, from the ``.ci/run`` whose figures the README records, unless the entry names another run.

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
     - Current sources at 0.12 to 0.15 V overdrive at 27 C, tail drain near 0.30 V from the vcm replica, headroom checked at ``slow`` and ``slow_cold``.
     - ``twotone`` prints ``tail_margin_mv`` and ``load_margin_mv`` over every tail and load of the filter in the two-tone window, held to 0 or more at every corner (rows ``tail_margin`` and ``load_margin``), with the locked ``im3`` and ``passband_gain`` rows.
     - Met at every corner (lowest 74.7 mV tail, 173.8 mV load, both at ``slow``).
   * - R2
     - The CMFB loops at the three nodes with only parasitic common-mode capacitance have no phase margin when each amplifier drives the whole PMOS load of two cells.
     - High
     - ``cmfb`` drives a quarter of each load, 1 pF of grounded cap_cmim a side at the three light nodes, feed-forward capacitors across the sensing resistors, one compensation for all four loops.
     - ``stability`` breaks each of the four CMFB lines in both ranges with a Middlebrook probe and prints the worst margin (locked ``cmfb_phase_margin``). ``startup`` also steps the input common mode by 50 mV after start-up and prints the peak and final disturbance at n1 of biquad A (``cm_step_peak_mv``, ``cm_step_shift_mv``, figures with no limit; 6.7 to 7.5 mV peak and -4.9 to -5.6 mV final over the four corners in the CI run).
     - Met at every corner (lowest 65.7 deg at ``fast``).
   * - R3
     - A start-up row of "within 1 % of final" passes a dead bias, and one ramp rate misses the slow ramp on which the start-up leg lets go before the core conducts.
     - High
     - ``settle_us`` from the end of the ramp until the core current has risen through half its design value and the output common mode is within 10 mV of vcm, the worse of a 1 us and a 1 ms ramp. A dead bias crosses neither level, so no figure is printed and the row fails.
     - ``startup`` (locked ``startup`` row, and the project row ``startup_leg`` for the leg current after start, under 1 % of the core current). The planted start-up fault is not built yet.
     - Met at every corner; the planted fault is pending.
   * - R4
     - The model scales biquad B to A with the lossless Q = sqrt(C2/C1), which puts the model's -3 dB frequency 4.5 % low at tt.
     - High
     - Scale with the lossy biquad equations. ``lavbiq.biquad`` carries them and is tested on a round trip with 5 % loss.
     - The model and its test against an analytic A, and the locked ``model_f3db_error`` row.
     - Pending, the model is not built yet.
   * - R5
     - The passband gain budget counted only the sensing resistors. With 2 % output conductance a cell the tones lose 1.64 dB.
     - High
     - Loss at each n1 node at most 5 % of Gm. The sensing resistors are 2.0 Mohm a side (2.1 %). The pair's own output conductance is about 3 % of Gm, so a sliver gated by the opposite output takes back half of it, leaving 1.37 % a cell (design notes, items 1, 9 and 11).
     - Locked ``passband_gain`` row, and ``gain_dc_db`` printed by ``ac``.
     - About 4.8 % at tt from the K of each section, fitted with ``lavbiq.fit`` to the ``ac`` bench run by hand. Passband gain met at every corner (lowest -1.33 dB at ``slow``).
   * - R6
     - The high-range cutoff had no room at ``fast`` once the rppd temperature coefficient is counted.
     - Medium
     - Design centre 192 kHz at tt, the pair at the core device's current density, and its body effect counted.
     - Locked ``f3db_high`` row at every corner. The crossing runs outside CI are not run yet.
     - Met (153.9 to 242.7 kHz).
   * - R7
     - Clamps on the middle plates of a p - C - switch - C - n bank make each half a grounded capacitor when off, so the range switch does nothing.
     - Medium
     - p - switch - C - switch - n, with clamps only on the plates between the switches, active when the bank is off.
     - Locked ``cutoff_ratio`` row at every corner, and the bank alone in both states at ``slow_cold`` (design notes, section 2).
     - Met (0.4998 to 0.5013).
   * - R8
     - The model saw no offset, and its reading of the offset limit was not stated.
     - Medium
     - Each Monte Carlo sample stores its DC output offset, and the model reports the offset sigma against the 8 mV limit.
     - The model's offset sigma against ``offset`` at tt.
     - Pending, the model is not built yet.
   * - R9
     - The model bench did not fit its CPU budget.
     - Medium
     - Many biquad instances in one deck, 10 CPU minutes a corner, the model's fault aimed at the yield row.
     - CI time in the README, and the model bench's own time as a figure.
     - Pending, the model is not built yet.
   * - R10
     - About 100 samples cannot support a 99 % yield or a 0.5 % defect level.
     - Medium
     - At least 200 samples a corner, the yield printed as the lower end of its 95 % interval, a recorded 1000-sample run.
     - Model tests with a known yield, and the recorded long run.
     - Pending, the model is not built yet.
   * - C1
     - With the two banks of each biquad exchanged, the high range is unchanged and the low-range ratio stays near the limits while both Q values move towards 1, so the low range peaks by about 2 dB and no row catches it.
     - Medium
     - ``ac`` prints the largest deviation from a fourth-order Butterworth response in each range, normalised to DC gain and cutoff, from 0.01 to 3 times the cutoff, held to 0.5 dB at every corner (rows ``butterworth_high`` and ``butterworth_low``).
     - ``ac``. The exchanged banks were simulated once at tt on a copy of the cells: ratio 0.482, low-range deviation 2.0 dB against 0.05 dB for the real wiring.
     - The rows miss at ``slow`` and ``slow_cold`` for another reason (node loss drifts with the corner) and are pending.

2. Runs outside CI
==================

The crossing runs that the specification asks for before the corners count as closed (ss at -40 C and 1.08 V, ff at 85 C and 1.08 V, passive corners against the opposite MOS corners) have not been run on the whole filter. The bias block's own bench was run at three of them (design notes, item 4).
