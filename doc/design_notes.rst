=====================
Lavbiq design notes
=====================

1. Folded transconductor and drawn biquad B
===========================================

Each failure below was met while the transconductor was folded, the corners were closed and biquad B was drawn. Figures are schematic, from ``signoff sim`` of the filter benches or of the block benches in ``benches/cells/`` at the corner named, unless the item says extracted.

1. **Folding sources in the triode region at every corner.** The first ``pcas`` came from a 2u/2u PMOS diode, which put the folding node 143 mV below vdd at tt, 20 mV inside the sources' Vdsat. A narrower diode moved the shortfall into the cascode at ``slow`` (-86 mV), because a strongly inverted diode's Vsg grows faster with temperature than the sources' Vdsat. ``pcas`` is now a folding source replica, diode connected, less the drop on an rppd resistor. The folding margin then spread over 22 mV across the corners instead of 38 mV.

2. **Node common mode 15 mV below vcm.** The CMFB error amplifier's common tail ran in the triode region (Vds 160 mV against a Vdsat of 169 mV), so the amplifier's halves carried 2.14 and 2.44 uA at balance. The error pair is now made of the input pair's 6 um fingers at its current density, on split tails with the degeneration between the sources, so the tails sit at the cells' tail drain voltage and the resistor carries no DC current. The remaining error, up to 9 mV at ``fast_hot``, came from the pbias reference, whose single N unit sat at a different Vds from the tails and sinks it stands for, so the P units ran 1 % short. The reference is now a copy of one output column, with a tail-like and a sink-like N unit under their own cascodes and the P units under a cascode on ``pcas``. The error fell below 1 mV at every corner.

3. **CMFB phase margin of 40 deg at fast.** Two 14u/5u units a side in each of two cells hung on each ``cmfb`` line, about 3 pF of gate against the 22 uS of the amplifier's diode, a pole near 1.2 MHz at the loop crossover. One unit a side is now on ``cmfb``, a mirror ratio of one half, which lowers both the pole's load and the loop gain. The margin rose to 68 deg at ``fast``. Larger grounded capacitors at the light nodes (2 pF a side) gave only 55 deg and were not kept.

4. **Output conductance of 0.27 to 0.36 % of Gm.** A current split at the output showed 57 nS on the NMOS side against 9 nS on the PMOS side. The 10u/1u NMOS cascode had a gds of 4.5 uS at its 0.3 V Vds. A 30u/3u cascode brought the cell to 0.20 % at tt, which lowered the drift of node loss, and so of Q, over the corners.

5. **Butterworth deviation of 0.29 dB at tt with the sections tuned exactly, 0.48 dB at slow.** The cell's Gm lagged 1.2 deg at 1 MHz, shared between the pair's Cgs against the degeneration resistor (0.66 deg) and the folding node (0.56 deg). A lossy biquad model with a Gm pole at 47 MHz gives the same fit residuals (-0.02 dB in band, +0.1 dB above the pole), so the lag, not the capacitor ratios, set the deviation. Smaller folding-node devices changed the lag by less than 0.1 deg. Two 75 fF cap_cmim across the degeneration resistor cancel the lag to within 0.1 deg at 1 MHz at ``tt``, ``slow`` and ``fast``, because their R C grows at the corners where the MOS poles slow. The deviation fell to 0.015 dB at tt and at most 0.17 dB at the corners.

6. **Low-range Butterworth deviation of 0.35 dB and ratio 0.495 at slow_cold.** vcm is 0.50 V there, so the PMOS bank switches were near their threshold. An NMOS switch in parallel cured it, but its off-state leakage at ``fast_hot`` (0.2 and 0.5 um long) lowered the high-range K from 0.974 to 0.961, so it was removed. The PMOS switches are twice as wide instead, which leaves 0.08 dB at ``slow_cold``. The bank alone at ``slow_cold`` still shows 5.5 deg of loss angle with a plate 95 mV below vcm (``benches/cells/capbank.sp``), which the low-range two-tone run there reads as -48.7 dBc (schematic).

7. **DC operating point through ngspice's transient fallback (design review R13).** The cause had two parts. On the first cut, the filter with an ideal bias converged at ``slow_cold`` and the filter with its own bias did not, and it converged once either the core's cascode gate or the start-up's sensing was taken off vcm. Both watched vcm, which the core itself makes, so the continuation met a turning point. The core is now cascoded from itself and the start-up watches its own node (item 8). The second part appeared with the resistors drawn as series segments. ngspice then reported singular matrices at the inner nodes of the rppd segments and failed again, even with an ideal bias. A 1e12 ohm shunt on every node (``rshunt`` in the options of both configurations) removes them. The operating point now converges at every corner and crossing, and agrees with the settled start-up transient to 1.4e-5 % in core current (rows ``op_core``, ``op_common_mode``).

8. **Start-up leg current of 1.5 % of the core at fast.** The pull-up chain's gates sat on vcm, which is 0.45 V at ``fast`` and leaves the chain on. The chain now watches ``run``, a node that one P unit of the core mirror pulls to vdd against a weak pull-down once the core runs. The leg falls to 0.37 % at ``fast_hot`` and less elsewhere.

9. **Cascode headroom of -29 mV at slow and -12 mV at ss with bcs passives at 1.08 V and 85 C.** The output column has about 0.2 V of slack at 1.08 V and 85 C, and the replicas that place vcm and the folding node gave most of it to the tails. The N and P units were widened twice (to 10u/15u and 14u/5u) to lower their Vdsat, the tail drain resistor and the ``pcas`` drop were shortened, and the ``ncas`` diode was widened. Every headroom figure is now positive at the five corners and the five crossings, the lowest being 12 mV at the folding sources at ``slow_cold``.

10. **IM3 of -44 dBc at slow_cold.** The constant-gm bias gives the pair two thirds of its current there while the signal current follows rppd. A tail margin of 50 mV instead of 14 mV changed IM3 by 0.5 dB only, so the pair itself was the cause. One more finger and one more N unit (7.2 uA a side at 27 C) gave -49.6 dBc at ``slow_cold`` for 19 uA more supply current.

11. **Cutoff 3 % low and ratio 0.504 with biquad B extracted.** The drawn wiring adds 3.0 % to C1 and 2.4 % to C2 of biquad B (extraction). The capacitors of both biquads were tuned again from section fits with B extracted, by changing the square devices of the schematics and the targets of the layout's unit arrays together.

12. **Bench traps.** Inner nets of an extracted block join the levels with ``_`` (``xdut.xb.xgm3_sp``), and signoff renames a deck's probes into that form only for a block that the deck instantiates itself. The node between sink and cascode has no name in the extraction, and devices are renumbered, so the two-tone bench copies each device as a replica driven by the node voltages it sees, the sink and cascode as one stack. ngspice numbers its plots across analyses, so figures of the block benches are printed in the plot that made them.

2. First transistor cut
=======================

The items below were met while the first cut was built. Its transconductor, with the pair's drain at the output and cross-coupled slivers, has since been replaced (section 1), so the figures describe that cut.

1. **Transconductor output conductance of 3.1 % of Gm (2.7 to 3.5 % over the corners).** The pair's gate and drain sit at the same common mode, so its Vds equals its Vgs and the drain-induced threshold shift leaves a gds near 0.025 gm. Degeneration does not take it below that share, longer pairs (L from 6 to 24 um) only moved gds from 1.93 to 1.39 uS, and a cascode does not fit because the output common mode equals the input one. A 1u/7u sliver beside each pair device, gated by the opposite output, cancelled it to within 0.4 % (``gm_tt.sp``). Item 9 halved the sliver again.

2. **CMFB phase margin of 59 deg (light node) and 62 deg (loaded node).** The end capacitance of the sensing resistors and the error amplifier's gate, against 0.2 pF feed-forward capacitors, left a pole-zero pair at crossover. A smaller error pair (5u/6u) and 0.43 pF feed-forward capacitors gave 66.5 and 71.3 deg at tt.

3. **Node common mode 22 mV (tt) and 33 mV (slow) below vcm.** The cells' tails, with their drains at 0.30 V, carry about 1.4 % more than the diode-connected reference at 0.25 V, the loads do not supply it, and a heavily degenerated error amplifier turned that into a large error. The error amplifier's source resistors went from 31 to 11.6 kohm, and the light-node capacitors to 1.0 pF a side to keep the margin of item 2. In the filter the output common mode settles 1.2 mV from vcm at tt (``startup``).

4. **Constant-gm product gm Rb drifting by 8 % over temperature.** The partner device was one 120 um finger, which in this model has a threshold 37 mV below that of the 15 um gm device, so the ratio K was not what was drawn. Drawing it as eight 15 um fingers (and the PMOS mirror as 10 um fingers) brought the drift to 2.3 %. The bias bench also started at three crossings outside the corners: ss at -40 C and 1.32 V, ss with bcs passives at -40 C and 1.08 V, and ff with wcs passives at 85 C and 1.08 V, where the tail margin falls to 81 mV with vcm at 0.50 V.

5. **gm Rb moving 4 % between 1.08 and 1.32 V.** The partner's drain followed the supply. A cascode with its gate on vcm holds it near 0.30 V, and the change fell to 0.9 %.

6. **Bias current of 25 uA with three separate reference legs.** Half-size replica devices were not usable because their Vgs moves by 10 to 20 mV, so nbias and vcm now share one leg (diode tail unit, 9 kohm, diode pair device). The bias draws 20 uA at tt.

7. **Bank switch nearly off at the bottom of the swing at slow_cold.** With its well at vdd, body effect took a 10 um switch to 33 to 240 kohm with its source at 0.50 to 0.55 V. Each switch's well is now tied to its own node, p or n.

8. **Bank leakage of 306 pA at slow.** Most of it was subthreshold current of 0.5u/1u clamps at 85 C. Clamps of 0.3u/3u brought it to 174 pA.

9. **Filter IM3 of -38.6 dBc at tt with the output conductance fully cancelled.** The slivers of item 1 carry the whole output swing on their gates and were the largest source of distortion. Without them the filter reached -50.9 dBc, but the tone gain fell to -2.0 dB. Slivers of half the width (0.5u/7u) take back about half of the pair's output conductance and give -44.9 dBc and -0.88 dB at tt. At slow_cold the tail current is 3.3 uA instead of 5 uA, so the modulation index rises, and the CI run gives -37.0 dBc there and -39.2 dBc at fast. This is open (``signoff/pending``).

10. **First assembly at 179 and 183 kHz with Q of 0.577 and 1.414.** The parasitic capacitance at the nodes was larger than estimated, most at the output of biquad A, which carries the gates of three cells (6.4 pF in all against 5.6 pF planned). The main capacitors and the banks were re-tuned at tt from second-order fits of each section's response (``lavbiq.fit``), read at the internal nodes of the ``ac`` bench, to 192.0 kHz and the Butterworth Q in both ranges.

11. **Node loss of 5.2 % of Gm.** With the slivers of item 9 each cell keeps 1.37 % of Gm of output conductance (``gm_tt.sp``), and 1.65 Mohm sensing resistors add 2.5 %, which put each node just over the 5 % budget (K of 0.948 a section from the fits of item 10). Sensing resistors of 2.0 Mohm a side bring the loss to about 4.8 % at tt (K of 0.952 a section, with the two nodes of a section taken as equal), and the CMFB margin stayed at 69 deg at tt.

12. **Bench traps.** ngspice reads ``$cell.`` in a vector name as a variable named ``cell.``, so the headroom loop writes ``{$cell}``. ``meas ... avg v(a,b)`` is refused, so the offset is measured on a ``let`` vector. ``echo`` drops the spaces around ``=`` in text that holds "gnd", so the bank bench prints those figures through a variable.

3. Range bank at slow_cold
==========================

The bank was run alone in both states with ``benches/cells/capbank.sp`` through ``signoff sim`` (schematic), vcm taken from the bias cell. The banks are close to the largest and smallest of the filter, both in biquad A.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, largest
     - slow_cold, largest
     - slow_cold, smallest
   * - Two bare cap_cmim (pF)
     - 18.465
     - 20.304
     - 6.343
   * - Differential capacitance, on (pF)
     - 18.465
     - 20.301
     - 6.342
   * - Loss angle on, 100 kHz (deg)
     - 0.22
     - 0.74
     - 0.74
   * - Loss angle on, a plate 95 mV below vcm (deg)
     - 0.41
     - 5.52
     - 5.51
   * - Differential capacitance off, share of on (%)
     - below 1e-4
     - below 1e-4
     - below 1e-5
   * - Grounded capacitance a side, on and off (fF)
     - 307, 169
     - 259, 141
     - 82, 44

The bank doubles its node when on and vanishes from it when off, so the clamps sit on the right plates (design review R7).

4. Yield model
==============

Each item below was met while the model and its bench were built. Figures are from ``signoff sim signoff/lavbiq.toml model`` at the corner named, with biquad B extracted, unless the item says otherwise.

1. **Model cutoff 2.6 % low at tt.** The first cut scaled biquad B to A with capacitor ratios computed for a node loss of 4.8 % of Gm, the figure of the first transistor cut. The folded cell leaves only the sensing resistors, and the Monte Carlo samples of B fit a K of 0.976 (2.5 % loss, 40 samples). The ratios were off by 4 %, and Q of A came out at 0.517 instead of 0.541. The design loss is now 2.5 %, the loss at which both biquads were tuned. The error fell to 0.47 % at tt (40 samples) and 0.003 % at ``slow`` (200 samples).

2. **Every operating point of a Monte Carlo deck through gmin stepping.** With five bias groups and ten biquads in one deck, plain Newton fails within its 100 iterations and gmin stepping takes another 414 (515 in all, 11 s at tt). Starting directly with gmin stepping (``option noopiter``) saved about a fifth. Source stepping alone took 314 iterations and reached the same offsets to 1 nV, but failed with fewer source steps, so it was not kept. Gmin stepping was later found to leave bias groups dead at ``fast`` (item 8), and was replaced.

3. **Offsets from a start-up transient would double the bench.** A supply ramp and 25 to 40 us of transient cost 3.4 to 4.1 s a biquad at tt and ``slow``, more than the two AC fits together, and a relaxed tolerance (reltol of 1e-3) moved the settled offset by 40 %. Each sample's offset is therefore read at its operating point, and one bias group a corner, drawn with the first deck's seed, is started from a 1 us supply ramp and compared with the first two samples of that deck (``startup_offset_error_uv``, 0.005 uV at tt and 0.004 uV at ``slow`` with the gmin-stepped operating point). The bench fails above 100 uV.

4. **Half of the stages off the IM3 grid.** With rows at the nominal Q of A and of B only, every sample of B above 1.303 fell outside the grid and took its edge value. A third row, biquad B with 1.3 pF more across its output (Q about 1.37), brackets them. The two-tone step of 100 ns changes the grid coefficients by at most 0.04 dB and 0.13 deg against 50 ns (tt), and halves the time of the grid.

5. **Model bench over its CPU budget.** A deck of ten extracted biquad B instances took about 9 s to read and its three operating points about 10 s each. 200 samples, the grid, noise, the start-up check and the whole filter took 20.1 CPU minutes at ``slow`` against the budget of 10 (design review R9), about 10 minutes of wall time on two workers. Item 10 found where the time went.

6. **IM3 grid dead at fast.** The grid deck first fed all nine of its biquads from one bias. At ``fast`` its operating point failed through gmin and source stepping, ngspice fell back to a transient operating point, and the bias stayed off, so every grid biquad had a gain of 2e-4 and the bench stopped on a fit that never fell 20 dB. Every grid point now has its own bias, as the Monte Carlo decks have, and the bench fails any deck whose biquads show a DC gain outside 0.9 to 1.05, the mark of a dead bias. A first guard that refused every transient operating point also refused the Monte Carlo decks once they took theirs by transient on purpose (item 8), and was dropped. The grid at ``fast`` then converged through gmin stepping (run by hand on the bench's own header and netlist).

7. **Low-range cutoff of the model 1.1 % low at slow_cold.** The model's nominal ratio there is 0.4912 against 0.4967 for the transistor filter, while the high range agrees to 0.11 % (the faults run of ``signoff run --only faults`` on revision ef81675). The bank switches are near their threshold at ``slow_cold`` (section 1, item 6), so the banks add a loss angle, a loss that grows with the node capacitance, while the lossy scaling assumes a loss that follows Gm. Scaling the low range by the change of 1/Q that the banks make in biquad B gave 0.4936, closer but not better at ``slow``, so it was not kept. The bench prints the transistor filter's ratio beside the model's (``ratio_transistor``, ``ratio_model``).

8. **Bias groups dead at fast.** In the first CI run of the bench (revision 2844f1c, stopped once it had failed) a Monte Carlo deck at ``fast`` failed its low-range operating point through gmin and source stepping, and the bench refused the transient fallback. Run by hand, the same deck's high-range operating point, found by gmin stepping, had left some bias groups at zero current (lowest high-range K 0.0098), while a transient operating point gave every biquad a K of 0.975 in both ranges. The Monte Carlo decks now take every operating point from a 40 us transient from zero with the supply at its DC value (``optran``), and the bench checks the DC gain of every sample, grid point, the noise biquad and the whole filter, so a dead bias fails the run. A first version of the start-up check compared a deck's own ``optran`` operating point with its ramped start-up, but ``optran`` holds a ramped source at its value at t = 0, so that operating point had no supply and read an offset of 0. The check now compares the ramped start-up with the Monte Carlo deck's own first two samples.

9. **Model bench close to its time-out.** In the CI run of revision 4d89edd the bench took 54 to 91 CPU minutes a corner (91 at ``slow_cold``, 89 at ``fast``) and close to its time-out of 60 minutes of wall time, because every Monte Carlo deck found three operating points, each a 40 us transient from zero (72 s each at tt, run by hand). The bench now first finds the operating point of one nominal bias group at the corner in both ranges, by the same transient, and hands it to every Monte Carlo deck as a nodeset of every node of every group. The two ranges became two decks with one header, whose netlists differ only in ``vlo``, so they draw the same samples, and Newton converges from the nodesets in about 12 s. At ``fast_hot`` Newton fails and the transient follows, about 20 s in all. Against the former decks, the same seeds gave offsets within 4.6 uV and responses within 1e-5 at all five corners (biquad B extracted, decks 0 and 19 run by hand on the headers and netlists of the CI run of 4d89edd). One set of nodesets for both ranges was tried first, but Newton failed at ``fast`` in the low range and the transient that followed stopped on a time step too small. The bench now takes 25.8 CPU minutes at tt (``signoff sim`` of the model bench at tt, same figures as before to the printed digit) and 33.9 to 42.4 a corner in the CI run of d95c6f6, where 30 of the 40 decks at ``fast_hot`` fell back to the transient, and prints how many decks fell back to the transient (``transient_op_decks``).

10. **Model bench at 24 CPU minutes a corner, found by timing one deck's phases (design review R22).** One Monte Carlo deck at tt (ten extracted biquads, five biases) took 31.8 s, run by hand on the bench's own header and netlist. Reading it took 9.3 s, and a nominal header without mismatch read just as slowly, so the time goes into expanding the kit's model cards for every transistor, not into the mismatch cards. It grows faster than the deck: 1, 2, 5 and 10 bias groups read in 1.47, 3.26, 8.16 and 24.4 s. The operating point took 9.0 s for 8 Newton steps, because each step from a nodeset costs with the square of the deck (42, 184, 433 and 1095 ms a step for 1, 2, 3 and 5 groups). Of the 12.6 s of the AC, 0.15 s was the sweep and the rest a second operating point that ngspice solves again for every ``ac``. Each deck now holds one bias group of two biquads and both ranges, the low range after ``alter`` of ``lo`` on the same part (its response matched a separate low-range deck of the same seed to 1e-11), and each offset is read from the AC's own operating point. The sweeps hold 20 points a decade up to where every corner has fallen 10 dB, and the IM3 grid two tone pairs a row. The bench fell from 23.9 CPU minutes at tt (the former bench, revision 8d19ee9) to 6.3 to 10.6 a corner, the most at ``fast``, where 48 of 100 decks needed gmin stepping (item 11).

11. **Newton failures at fast and fast_hot.** The former nodesets came from the end of a 40 us transient, with the start-up chain up to 77 mV and the extraction's floating nets 17 mV from their DC values. KLU keeps the pivot order that it chooses while the nodeset rows are held, and even the nominal group at ``fast_hot`` failed with it (219 steps, then the transient) where the default solver took 14 steps. A Newton operating point of the nominal group, from that transient state (``benches/model_nominal.sp``), now gives the nodesets: every named net and the bank plates. Without the plates the high range could not turn the banks off at ``fast``, and with the switch drive ``lob`` among them the low range failed there, so ``lob`` is left out. At ``fast_hot`` 12 of 100 decks still failed, with node voltages converged to about 2 uV and only the 1 pA current test failing, most likely in the 70 kohm rppd segments (inferred, not found by device). A current test of 10 pA converged all of them in 14 to 26 steps, and on a deck that converged either way it changed offsets by under 1 nV and K and pole frequency by under 3e-8. No deck falls back at any corner now (``stepped_op_decks`` and ``transient_op_decks`` of 0), and the bench takes 7.1 to 7.9 CPU minutes a corner (``signoff sim`` of the model bench at each corner, revision 4f0f188, biquad A and the top from their schematics). With both biquads and the top taken from their extractions it took 8.1 at tt (revision 4a4b309).

12. **Model range ratio 1.15 % low at slow_cold (design review R23).** Two causes were found. The section fits ran to 20 dB below the DC gain, and cascading the filter's own sections fitted that way missed its ratio by 0.42 % at ``slow_cold`` and its cutoff by up to 0.21 %. Fitted to 10 dB they agree within 0.04 % and 0.03 %. The second cause is item 7: the bank's loss does not follow Gm. The lossy biquad equations (``lavbiq/biquad.py``) now carry the bank's loss tangent, which adds tan(d) to 1/Q and leaves K as it is, and the tangent is taken from each biquad B sample's two ranges, with the n1 bank doubling C1. The scaled A matches the analytic A to 1e-9 in its test, where the former scaling puts Q about 0.86 tan(d) low. Two other bank models, a common bank ratio and a loss that keeps its shift of the pole, reached 0.28 % at ``slow`` and +0.32 % at ``slow_cold``. These figures are model against schematic top, from ``signoff sim`` of the model bench and from its decks run by hand during this work. The model's ratio lay within 0.16 % of the transistor filter's at every corner (revision 4f0f188), and within 0.10 % against the extracted top in the CI run of 4a4b309 (row ``model_ratio_error``, 0.3 % or less).

13. **IM3 grid and filter deck at fast_hot and in the cutoff reading.** With two tone pairs shared by every row, 4212 bootstrapped stages fell off the grid at ``fast_hot``, so the heavy row (biquad B with more capacitance across its output) has its own lower pairs. The grid's operating points there had come from the transient fallback in the former bench too, and now come from gmin stepping, which moved the IM3 median from -59.30 to -59.12 dBc. The whole-filter deck's cutoff, read by linear interpolation, was 0.06 to 0.10 % low at 50 points a decade, so it now sweeps 200 points a decade (model bench runs at each corner, revision 4f0f188).

5. Whole filter drawn
=====================

Each item below was met while biquad A, the bias and the top were drawn and every whole-filter bench moved to the extracted top. Figures are extracted, from ``signoff sim`` of the bench named at the corner named (capacitance only).

1. **Biquad A's pole 5 % low and Q 2.5 % high once extracted.** With the sizes tuned against its estimated wire loads, the drawn A fitted 182.76 kHz and Q 0.5547 (tt, section fit from the filter's input pins to ``midp - midn``, B extracted). The estimates were 160 and 106 fF a side, while the extraction found about 300 fF a side to ground at both nodes and 298 fF (n1) and 272 fF (output) across each pair. Two tuning passes from the section fits, with the lossy biquad equations, lowered C1 by 2.8 %, C2 by 10.1 %, bank 1 by 2.1 % and bank 2 by 3.4 %. A then fitted 192.40 kHz and Q 0.5411, with the low range at 96.198 kHz (ratio 0.49999).

2. **Butterworth deviation up from 0.03 to 0.08 dB at tt, and to 0.26 dB at fast, with both sections on target.** The extracted source nodes of each transconductor carry 17 fF across the degeneration resistor and about 72 fF to ground a side, which moves the excess-phase cancellation of section 1, item 5. The cancellation capacitors were swept on the filter with both biquads extracted and the capacitor arrays left as tuned (``ac``, ``--samples 0``). The high-range deviation was 0.14 dB at tt and 0.33 dB at ``fast`` with 25 fF a side, 0.021 and 0.20 dB with 50 fF, and 0.066 and 0.125 dB with 65 fF. At 50 fF it rose at the hot and cold corners (0.17 dB at ``slow``, 0.13 dB at ``slow_cold``, 0.15 dB at ``fast_hot``, against 0.11, 0.06 and 0.08 dB with 37.5 fF), and 65 fF was not run there. A larger capacitor moves the pole and Q of both sections, so it would need both capacitor arrays tuned and drawn again. The 37.5 fF capacitors were kept, because every corner holds the project's row of 0.5 dB with 0.24 dB to spare, and the retune is an open point (section 7).

3. **Start-up probes lost in the extracted bias.** The extraction renumbers devices, so the ``startup`` bench could no longer read the currents of the core device, the kick device and the last pull-up by name. Each is now copied in the bench and driven at its original's node voltages, and the copy of the core device gave the real device's current to the printed digit at tt (schematic, 2.4067090 uA).

4. **A missing probe net read 0 V without an error.** A copied device whose control net does not exist in the netlist sits at 0 V through ``rshunt``, so a renamed net would have turned a headroom figure into a wrong number silently. ``benches/nets.py`` now runs after the two-tone and start-up benches and fails the run when a deck names a net that the netlist lacks.

5. **A to B pair 367 um long in the first floor plan.** With the bias between the biquads, ``midp`` and ``midn`` moved A's section to 192.03 kHz and Q 0.5421. The bias now stands left of A, the pair runs 181 um, and A fits 192.35 kHz and Q 0.5412 on the extracted top. B fits 192.44 kHz and Q 1.3054, within one unit step of the arrays, so the capacitors were not tuned again.

6. **The start-up fault does not leave the bias dead.** The planted fault gates the kick device from ``run``. The core starts during the ramp and, once ``run`` rises, the kick holds the mirror gate low, so the core runs away (49.7 uA at tt, vcm 1.17 V) and the common mode never settles. The ``startup`` row fails all the same, and the patch says so.

7. **make plots stopped on a missing run.** ``make slow`` reran the ``ac`` bench at ``slow``, which empties the bench's run folder, so the typical response that ``make typical`` had simulated was gone when the plots were drawn, and ``lavbiq.plots`` stopped on the missing file. Each make target now draws its own plots right after its runs.

6. Tuning mode
==============

Each item below was met while the trimmed transconductor, the tuning master, the tuning logic and the tuned top were built. Items 1 to 3 come from small co-simulation decks of a few flops and bridges, run by hand with ngspice 45. The other figures are from ``signoff sim`` of the bench named at the corner named, with the filter extracted unless the item says schematic.

1. **Icarus serves one analysis of a run.** With ``simulation="ivlng"`` the first analysis ran, and every later one printed "This VVP simulation has already run and can not be reused" and ran with no inputs and outputs. A transient after ``reset`` hung. The ``ac`` bench measures both ranges on one part with two analyses (design review R20), so the logic is co-simulated from a Verilator build (``ngspice vlnggen``), which served ``op``, ``ac``, ``noise`` and ``tran`` in one run. Note that vlnggen names its library after the first argument ending in ``.v`` and ignores ``.sv`` names, so the co-simulation wrapper is a ``.v`` file. Icarus stays the simulator of the logic's own testbench and reset test.
2. **Every logic output is 0 at the operating point.** ``d_cosim`` sets its outputs to 0 when it starts and runs the Verilog only from the first transient step, so an operating point never sees the logic's reset state, and a combinational constant of 101 read 000 there. The logic's trim word is therefore the two's-complement offset of the code from the reset code 64, and every output of the logic is 0 in reset, so the all-zero state at the operating point is the default mode. A trim-gate row at the operating point then cannot show a clocked reset (design review R28), which only the Icarus reset test with the clock held still shows.
3. **Two co-simulated instances crash ngspice.** Two instances of one Verilator library in one deck stopped ngspice with a segmentation fault. Every deck therefore holds one tuned top, and the supply bench, which measured two parts, switches ``lo`` within one transient instead.
4. **Six switch nodes open in the first drawing of the trimmed transconductor.** LVS of the transconductor alone (a scratch configuration) found 10 rppd devices in the layout against 16 in the schematic, with the nodes of segments 5 to 7 unmatched on both halves. Their risers stood beside the strip joints instead of on them. They now land on the joints, and biquad A, biquad B and the top match their schematics.
5. **Excess-phase cancellation with the switches drawn.** The extracted transconductor leads by 0.54 deg at 1 MHz at tt (0.48 deg without the switches, 0.07 deg on the schematic). Halves of 22 fF instead of 37.55 fF cancel the cell's lead at tt, ``slow`` and ``fast``, but the filter's Butterworth deviation rose to 0.143 and 0.176 dB at tt and 0.333 and 0.264 dB at ``fast``, because both capacitor arrays were tuned with the lead in place (section 1, item 11). The 37.55 fF capacitors were kept. With them the default mode's figures at tt moved by -0.06 % in cutoff, 0.0002 in ratio and 0.05 dB in IM3 against the untrimmed filter, and the cutoff at ``slow`` by -0.44 %, most of it the on-resistance left in the string at the reset code (``biquad_a``, ``biquad`` and ``top`` configurations and ``twotone``, each extracted, against the same runs of the untrimmed layout).
6. **Master's first cut found code 61 (203.8 kHz) at tt (schematic).** Its own bench (``benches/cells/tune_master.sp``) showed four faults. The logic holds reset low through its wait, so the replica integrated for 40 us into its rails, and a window now opens only after a reset has armed it (a set-reset latch of kit gates). The common-mode hold loop was closed only during reset, so the shorted outputs ran to the rail during strobe within 250 ns; it is now closed whenever the window is. The plates and the comparator's stages were reset to the string's midpoint, and their kicks moved V_in by up to 160 mV at the first reset and 70 mV later; the plates are now held at the midpoint through the wait, and the stages reset to a decoupled copy of the string's lower half. Floating nodes with the master off stopped the drift run's operating point at -40 C with NaN at every node; the plates, the stage inputs and the hold node are now held while the master is off.
7. **First decision wrong by 0.26 mV.** In the tuned top at tt the MSB trial ended 0.26 mV above V_th and the comparator decided 0, because its stages had floated through the wait and did not store their offsets within the first reset. The search then ended on code 64 instead of 65. The stages are now held in reset whenever the master is idle (schematic, 199.85 kHz at code 65 afterwards).
8. **Operating points by source stepping refused.** The held deck at ``slow``, and at tt with the master off, reached its operating point by source stepping after gmin stepping failed, and the bench refused every log line holding "failed". It now refuses errors, transient operating points, time steps too small, aborted analyses, and a stepping failure that no later stepping completes, with tests on three logs.
9. **Master centred on the schematic filter tuned the drawn filter to 192.4 kHz.** The replica and its array are schematic, while the filter's drawn wiring lowers its cutoff by 4.2 % at a given code (192.4 against 200.8 kHz at code 64, tt). The threshold ratio k = V_th / V_in was raised by 4.4 %, from 3.139 to 3.277 (guard strips from 66.62 to 70.94 um), so the threshold is centred against the extracted filter. This holds while the master is schematic and must be set again when it is drawn.
10. **Replica missing beside the extracted filter.** The first extracted run of the tuning bench stopped on an unknown subcircuit, because the flat extraction holds no ``lavbiq_gm`` and signoff adds only the cells a bench names. The bench now names the transconductor and the CMFB amplifier, whose schematics the master's replica uses.
11. **Inner probes lost under the tuned top.** signoff renames a deck's probes into the extraction's flat form only for a block that the deck instantiates itself. The filter now sits two levels down, so the two-tone bench's headroom replicas and the start-up bench's probes named nets that the netlist lacks, and ``benches/nets.py`` failed the run on 53 names rather than let them read 0 V. The generator now writes the flat names (``xdut.xtuned.xfilter.xb_xgm3_sp``), and the net check reads the XSPICE elements of the tuned top.
12. **Calibration transient too long for CI over mismatch.** The calibration from the supply ramp took 20 minutes at tt with the filter extracted (7 minutes on the schematic), because every clock edge and bridge event sets a time point for the whole extracted netlist. A maximum step of 20 ns, 50 ns or none changed a 104 us calibration on the schematic only from 5.4 to 5.2 and 6.2 minutes. Thirty mismatch samples at ``slow`` would take about 7.5 CPU hours, so the tuned rows over mismatch are not part of CI (``make tune_mismatch``, ``signoff/pending``).

13. **Drift after a 27 C calibration larger than planned.** With its code held, a part tuned at tt moves by +1.95 % at -40 C and -2.26 % at 85 C (tuning bench at tt before the CI run, extracted), against the plan's estimate of +1.2 % and -1.0 % from the rppd temperature coefficient alone. The cause was not traced. The MOS term of each transconductor's Gm, which the rppd estimate leaves out, is the first candidate.
14. **Mixed runs.** One run of the tuning bench's mixed deck at tt (``LAVBIQ_TUNE_MIXED=1 signoff sim ... tune --corner tt --samples 0 --schematic``, the schematic filter with the master as centred for the extracted one, so its code is 56) shows both cases of the tuning sequence. rst_n was pulled low for 1 us at 60 us, in the first step of the first search, while the code on the pins was 56. 50 ns after it fell the code was 64, and after its release done rose 82.5 us later on code 56. A request at 150 us, while the filter carried a 20 kHz signal of 160 mV peak, started a new search that ended 82.5 us later on the same code. A second run, with an earlier mixed deck of revision 4ce01b5 that was not kept (the master of revision 2fdec54, schematic, run by hand), sent a second request during the 40 us wait of a search, which restarted the wait (the first step moved from 140.5 to 180.5 us), and the 20 kHz signal stayed at 151.8 mV peak to peak through every search.
15. **Butterworth deviation of 0.54 dB at fast with the schematic filter.** Tuned on the schematic filter, ``fast`` ended on code 120 and its stopband fell too slowly (0.540 dB, high range). Centred against the extracted filter, ``fast`` ends on code 109 and reads 0.08 dB there. The excess-phase capacitors meet a larger resistance at high codes, so a design that tunes to higher codes at ``fast`` should check this row again.

7. Open points
==============

- The bank switches are close to their threshold at ``slow_cold`` when a plate swings 95 mV below vcm (section 3). The low-range IM3 there is -48.7 dBc (schematic, ``signoff sim`` by hand), against -59.0 dBc at tt on the extracted top in CI, and it is run only outside CI.
- vcm runs from 0.446 V (``fast``) to 0.559 V (``slow``), 0.504 V at tt, and from 0.43 to 0.59 V at the crossings (schematic, ``benches/cells/bias.sp`` through ``signoff sim``). The headroom left at 1.08 V and 85 C is 24 to 55 mV in each stack (extracted, CI run), so a larger signal or a lower supply has little room.
- The folding margin is lowest when cold (12 mV at ``slow_cold``), because the ``pcas`` drop follows the bias current, which is lowest there.
- The headroom, start-up and stability benches probe the extracted top through the names of its inner nets (``benches/headroom.py``, ``benches/startup.sp``, ``benches/stability.py``), and ``benches/nets.py`` fails a run that names a net the netlist lacks.
- The excess-phase cancellation of the transconductor was set on the schematic. On the extracted filter the Butterworth deviation reaches 0.26 dB at ``fast`` (section 5, item 2), and larger cancellation capacitors with both arrays tuned again may lower it.
- The model's IM3 grid is simulated on nominal biquads at each corner, so mismatch moves a sample's IM3 only through its Q and pole frequency. The model's IM3 spread is therefore narrower than the filter's would be. The yield's IM3 limit of -40 dBc lies about 19 dB from the model's median at ``slow``, so this does not move the yield there, but the model's IM3 figures are not a mismatch result.
- The model reads each sample's offset at its operating point, not after its own start-up (section 4, item 3).
- The IM3 grid's operating points at ``fast_hot`` still need up to about 2600 steps of gmin stepping, and the whole filter's there need it too.
- The model bench is over its CPU budget of 10 minutes a corner. It took 8.4 to 9.7 minutes in the CI run of 4a4b309, 9.5 to 11.5 in the fresh-clone ``.ci/run`` of c149180, and 12.6 to 15.0 in the CI run of 00bbad4, with the trim switches in its biquads and the tuning bench running beside it. That CI run took 69 min 49 s against the aim of 30, most of the excess in the tuning bench (about 25 minutes a corner with the filter extracted), which started only after the model bench.
- Over the 30 mismatch samples of ``ac`` at ``slow`` the extracted filter's mean cutoff is 155.22 kHz, against its nominal 155.48 kHz (``make slow`` with the cells and benches of revision 4a4b309), a shift of 3.7 standard errors of 30 samples. The model's mean there equals its nominal (155.48 kHz from 200 samples), so the model does not show the shift. Its cause was not looked for.
- The tuned cutoffs over 30 mismatch samples at ``slow`` have not been run (section 6, item 12). Until they are, the replica's offset after chopping (design review R24) is shown only by the master's own bench at tt without mismatch.
- The tuning master is a schematic, and its threshold is centred against the drawn filter's wiring (section 6, item 9). Drawing the master will add wiring to its array and move the lock.
- The lock spreads from -1.6 % at ``fast`` to +1.7 % at ``slow`` about its tt centre, so the stretch rows of +/- 1 % are missed at four corners. The fixed 2 pF loads and the MOS capacitances, which do not follow the cap_cmim corner, are the likely cause (not separated by a run).
- ``benches/ac.sp`` reads each cutoff by linear interpolation at 100 points a decade. The model bench found that 50 points a decade read 0.06 to 0.10 % low, so ``ac`` is expected to read about 0.02 % low (not run).
