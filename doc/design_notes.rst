=====================
Lavbiq design notes
=====================

1. Failures met and their fixes
===============================

Each failure below was met while the first transistor cut was built. Figures are schematic, from the block's own short bench in ``benches/cells/`` or from the filter benches run by hand at tt, unless the item says otherwise.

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

2. Range bank at slow_cold
==========================

The bank was run alone in both states at slow_cold (ss, wcs passives, 1.08 V, -40 C) with ``benches/cells/capbank_tt.sp``, its model, temperature and supply lines changed by hand. This is a schematic run with the bank's estimated parasitics. The largest bank is close to the one at n1 of biquad A (18.2 pF at typical), the smallest to the one at the output of biquad A.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest bank
     - Smallest bank
   * - Reference, two bare cap_cmim (pF)
     - 20.7726
     - 6.1710
   * - Differential capacitance, on (pF)
     - 20.7721
     - 6.1709
   * - Phase error on, 100 kHz (deg)
     - 0.267
     - 0.268
   * - Phase error on, p and n 95 mV apart (deg)
     - 0.387
     - 0.388
   * - Differential capacitance, off (pF)
     - below 1e-6
     - below 1e-7
   * - Grounded capacitance a side, on (fF)
     - 251.5
     - 79.1
   * - Grounded capacitance a side, off (fF)
     - 101.8
     - 34.1

The bank doubles its node when on and vanishes from it when off, so the clamps sit on the right plates. It adds about 150 fF a side more to ground when on than off, which is about 0.4 % of the node and is taken up by the tuning of item 10.

3. Open points
==============

- At slow_cold the operating point of the ``ac`` bench converges only through ngspice's transient fallback, which ``signoff`` notes. The figures there agree with the other corners, but the cause has not been found.
- vcm is 0.59 V at tt, not the 0.64 V first assumed, because long NMOS devices have a low threshold in this kit. It runs from 0.56 V (fast) to 0.65 V (slow_cold).
- The MOS term is about 40 % of 1/Gm (33 kohm against 49.4 kohm of rppd), not a third, because the pair's body effect adds about 6 kohm.
