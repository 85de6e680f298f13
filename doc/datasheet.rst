==================
Lavbiq datasheet
==================

1. Description
==============

Lavbiq is a fourth-order Butterworth Gm-C anti-aliasing filter for IHP SG13G2 on the 1.2 V core supply. It is placed between a sensor front end and a column ADC, is driven from a 1 kohm differential source, and drives the ADC's two 2 pF sampling capacitors. The static pin ``lo`` selects the high range (-3 dB at 192.4 kHz at typical) or the low range (half of it). Nothing is trimmed.

Two biquads of one design are cascaded, biquad A (Q 0.541) and biquad B (Q 1.307), at the same pole frequency. Each is a two-integrator loop of four identical transconductors. A transconductor is an NMOS pair with an rppd degeneration resistor, folded into PMOS cascodes over cascoded NMOS sinks, so its output conductance is about 0.2 % of its Gm. Its Gm is the inverse of the degeneration resistor plus a MOS term that a constant-gm bias ties to another rppd resistor, so the cutoff follows 1/(R C) of two kit passives, and Q and range are set by capacitor ratios alone. Each integrating node holds a resistive-sensing common-mode feedback amplifier and a switched cap_cmim bank that doubles the node's capacitance for the low range. Biquad B, which carries the load and the higher Q, is drawn and every whole-filter figure below is simulated with its extracted netlist.

Because every biquad is the same circuit scaled by its capacitors, the Monte Carlo statistics of biquad B carry over to biquad A. A Python model (package ``lavbiq``) uses this to predict the yield, yield loss, overkill and defect level of a short production test without a Monte Carlo of the whole filter (section 6).

2. Pins
=======

The filter's pins are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - Differential input, common mode set by the driver to ``vcm``
   * - outp, outn
     - output
     - Differential output into two 2 pF sampling capacitors
   * - lo
     - input
     - Range select, CMOS level, static. 0 selects the high range, 1 the low range
   * - vcm
     - output
     - Common-mode reference for the driver, high impedance

3. Operating conditions
=======================

Every figure of this datasheet holds over the conditions below. The five corners at which they are simulated are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 85 C), slow_cold (the same at -40 C), fast (ff, bcs passives, 1.32 V, -40 C) and fast_hot (ff, wcs passives, 1.08 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Source
     - 1 kohm differential (500 ohm a side), common mode at ``vcm``
   * - Load
     - 2 pF from each output to vss
   * - Signal
     - 160 mV peak differential (two tones of 80 mV)

4. Electrical characteristics
=============================

The figures below come from ``signoff run signoff/lavbiq.toml`` inside the ``.ci/run`` of revision 2a3e164 on a fresh clone (the CI run), unless a row names another run. The cells, the layout and these benches have not changed since that revision. Extracted figures are those of the whole filter with biquad B simulated from its drawn layout (capacitance only), biquad A, the bias and the leaf blocks from their schematics with estimated wire loads. The range columns span the five corners.

.. list-table::
   :header-rows: 1
   :widths: 30 16 10 16 16 12

   * - Parameter
     - Conditions
     - tt
     - Over the corners
     - Limit
     - Source
   * - High-range -3 dB frequency (kHz)
     - lo = 0
     - 192.4
     - 155.2 to 242.0
     - 150 to 250
     - extracted, CI
   * - Low to high cutoff ratio
     -
     - 0.5005
     - 0.4967 to 0.5009
     - 0.485 to 0.515
     - extracted, CI
   * - IM3, high range (dBc)
     - 95 and 100 kHz, 80 mV peak each
     - -59.0
     - -59.4 to -49.6
     - -40 or lower (stretch -46)
     - extracted, CI
   * - IM3, low range (dBc)
     - 47.5 and 50 kHz, 80 mV peak each
     - -59.0
     - tt only
     - -40 or lower
     - extracted, CI
   * - Passband gain at the tones, worse tone (dB)
     - 95 and 100 kHz
     - -0.45
     - -0.64 to -0.38
     - -1.5 to 0.5
     - extracted, CI
   * - Deviation from a fourth-order Butterworth, high and low range (dB)
     - 0.01 to 3 times the cutoff
     - 0.03, 0.12
     - 0.19, 0.18 largest
     - 0.5 or less
     - extracted, CI
   * - Output noise (uV rms)
     - 1 to 200 kHz, high range
     - 176.1
     - tt only
     - 250 or less
     - extracted, CI
   * - Output offset sigma (mV)
     - 1.08 V, 85 C, 30 samples
     - 2.96
     - 2.93 to 2.96 (tt, slow, fast)
     - 8 or less
     - extracted, CI
   * - Supply current, high and low range (uA)
     - tt, from a transient
     - 232.6, 232.6
     - tt only
     - 260 or less
     - extracted, CI
   * - CMFB phase margin, worst of four loops, both ranges (deg)
     -
     - 70.1
     - 67.7 to 72.1
     - 50 or more
     - extracted, CI
   * - Start-up after the supply ramp (us)
     - worse of a 1 us and a 1 ms ramp
     - 22.2
     - 21.2 to 25.9
     - 100 or less
     - extracted, CI
   * - High-range -3 dB frequency over mismatch (kHz)
     - slow, 30 samples
     -
     - 154.3 to 155.5
     - 150 to 250
     - extracted, CI
   * - Cutoff ratio over mismatch
     - slow, 30 samples
     -
     - 0.4974 to 0.5038
     - 0.485 to 0.515
     - extracted, CI
   * - Common-mode reference vcm (V)
     -
     - 0.504
     - 0.446 to 0.559
     - none
     - schematic, ``signoff sim`` of ``benches/cells/bias.sp``
   * - Transconductor output conductance (% of Gm)
     - tt, slow_cold, fast_hot
     - 0.18 to 0.26
     -
     - none
     - schematic, ``signoff sim`` of ``benches/cells/gm.sp``

The figures of the headroom at the signal peak, the start-up leg and the operating point checks are in the README and the design review table.

5. Typical curves
=================

The response of the filter in both ranges at tt is shown below, against fourth-order Butterworth responses of the same cutoffs (extracted, ``make typical``).

.. image:: response.png

The output spectra of the two-tone tests in both ranges at tt are shown below (extracted, ``make typical``).

.. image:: twotone.png

.. image:: twotone_lo.png

The model's distribution of the high-range cutoff at ``slow`` is shown below against 30 mismatch samples of the whole transistor filter at the same corner (model, and extracted, ``make slow``).

.. image:: cutoff_slow.png

6. Production test and yield
============================

6.1 Model
---------

The model takes its data from one command bench, ``model`` (``benches/model.py``), which runs at every corner in CI. At each corner it simulates 200 biquad B samples with the kit's mismatch sections, biquad B extracted, ten biquads to a deck with a fixed seed a deck, two biquads to each bias instance so that they share its draw. K, Q and pole frequency are fitted to each sample's response in both ranges, and its DC output offset is read at its operating point. ngspice finds that point by Newton from nodesets, the operating point of one nominal bias group at the corner, which a 40 us transient from zero gives, and falls back to that transient where Newton fails. A start-up from a supply ramp of the first bias group a corner must reproduce the offsets of its two samples within 100 uV, and every sample must show a DC gain between 0.9 and 1.05, so a bias left in its zero-current state fails the bench. Nominal biquads give IM3 magnitude and phase on a grid of three values of Q and three tone pairs, and the ``.noise`` of biquad B gives its input-referred noise. The same bench simulates the whole transistor filter for the model's cutoff error.

The model fits a normal distribution to the sample vectors (log pole frequency, Q and K of both ranges, and offset), split into the share of the bias (the covariance between the two biquads of a bias instance) and the local share. A bootstrapped filter draws one bias deviation and two local ones, so its two stages share one bias sample. Biquad A is made from its sample by the lossy scaling of the two capacitances at the node loss of 2.5 % at which the capacitors were sized. IM3 is interpolated bilinearly on the grid for each stage, and the two stages' products are summed as phasors, each weighted by the response of the stages around it at the tone and product frequencies. The yield counts the per-part limits of the specification (high-range -3 dB frequency, cutoff ratio, IM3 of the high range). Its figure is the lower end of a 95 % interval from 200 refits on bias groups resampled with replacement, the point estimate printed beside it. Cp and Cpk are those of the high-range cutoff.

6.2 Short test
--------------

The short production test is an input of the model and is printed with every result. Its default is given in the table below. A part is binned by its measured figures against the test limits and by its true figures against the specification's limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tones and record
     - Reading
     - Tester error
     - Test limit
     - Use limit
   * - High-range cutoff
     - 20 and 200 kHz, 80 mV peak each, 200 us
     - fc = f2 (10^(-G/10) - 1)^(-1/8), G = L(f2) - L(f1) in dB
     - 0.02 dB a level, and the bin noise
     - 151.5 to 248.5 kHz
     - 150 to 250 kHz
   * - Cutoff ratio
     - 10 and 100 kHz in the low range, the same amplitude and record
     - fc of the low range over fc of the high range
     - as above
     - 0.488 to 0.512
     - 0.485 to 0.515
   * - IM3
     - 95 and 100 kHz, 80 mV peak each, 200 us
     - larger product over the smaller tone, every phasor with its bin noise
     - 0.5 dB
     - -41 dBc or lower
     - -40 dBc or lower

The bin noise is the filter's output noise density over one bin of the record (5 kHz), from the ``.noise`` of biquad B at the corner. Yield loss is the share of parts that fail the test, overkill the share that fail the test and would pass in use, and defect level the share of shipped parts that fail in use.

6.3 Results
-----------

The model's figures at the five corners are given in the table below. They come from the ``model`` bench of the ``signoff run signoff/lavbiq.toml`` inside the ``.ci/run`` of revision d95c6f6 on a fresh clone, which passed. The earlier run of revision eb0e1a9, whose decks took every operating point by transient, gave the same figures to the digits of the table, except the start-up check and the CPU time. The cutoff, ratio and IM3 figures are model figures, each built from 200 extracted biquad B samples. The transistor filter's cutoff and ratio are extracted figures from the same bench. The CPU time was measured with five corners and other benches sharing eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
     - fast_hot
   * - Model -3 dB frequency, high range (kHz)
     - 191.62
     - 155.01
     - 161.10
     - 240.38
     - 156.51
   * - Transistor filter -3 dB frequency, same bench (kHz)
     - 192.33
     - 155.02
     - 161.28
     - 241.86
     - 156.55
   * - Model cutoff error (%), limit 3
     - 0.366
     - 0.003
     - 0.115
     - 0.614
     - 0.022
   * - Cutoff mean and sigma over the bootstrapped filters (kHz)
     - 191.63, 0.49
     - 155.02, 0.38
     - 161.09, 0.54
     - 240.38, 0.71
     - 156.51, 0.38
   * - Cutoff ratio, model and transistor filter
     - 0.4998, 0.5005
     - 0.4996, 0.5000
     - 0.4912, 0.4969
     - 0.4995, 0.5010
     - 0.5003, 0.5003
   * - Cutoff ratio sigma over the bootstrapped filters
     - 0.00029
     - 0.00018
     - 0.00187
     - 0.00058
     - 0.00012
   * - IM3 median, high range (dBc)
     - -58.9
     - -58.8
     - -48.9
     - -56.9
     - -59.3
   * - Output offset sigma (mV)
     - 2.81
     - 2.81
     - 2.81
     - 2.81
     - 2.85
   * - Output noise, 1 to 200 kHz, nominal (uV rms)
     - 157.1
     - 181.4
     - 139.7
     - 123.8
     - 181.6
   * - Yield, lower end of 95 % interval and point (%)
     - 100.00, 100.00
     - 100.00, 100.00
     - 99.72, 99.94
     - 100.00, 100.00
     - 100.00, 100.00
   * - Yield loss, overkill, defect level (%)
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.065
     - 1.245, 1.245, 0.000
     - 0.000, 0.000, 0.000
   * - Cp, Cpk of the high-range cutoff
     - 33.7, 28.09
     - 44.2, 4.43
     - 30.8, 6.82
     - 23.4, 4.50
     - 44.4, 5.79
   * - Start-up offset against the operating point (uV)
     - 0.006
     - 0.004
     - 0.000
     - 0.006
     - 0.004
   * - Monte Carlo decks that fell back to the transient operating point, of 40
     - 0
     - 0
     - 0
     - 0
     - 30
   * - Bench CPU time (min)
     - 33.9
     - 33.9
     - 34.4
     - 34.8
     - 42.4

The yield counts the per-part limits of the specification (high-range cutoff, cutoff ratio, IM3). Offset and noise are reported beside it and are not counted. At ``slow``, the corner of the binding yield row, every bootstrapped filter passes, because the cutoff is 13 sigma above 150 kHz and IM3 is 18 dB under its limit. At ``slow_cold`` the model's ratio is 0.491, below the transistor filter's 0.497, because the banks' loss there is not the Gm-proportional loss that the scaling assumes (design notes, section 4, item 7), so 13 of 20,000 parts escape the test and the yield there is pessimistic. At ``fast`` the short test's cutoff reading, a Butterworth formula applied to one tone at 200 kHz, reads 249 good parts above the 248.5 kHz test limit (overkill 1.2 %).

``make yield`` was run on revision d95c6f6 (the bench of the CI run above), at ``slow`` with 1000 samples and six workers, on a machine with nothing else running. Its figures (model) were: cutoff 155.01 kHz against 155.02 kHz for the transistor filter (error 0.006 %), cutoff sigma 0.37 kHz, ratio 0.4996, yield 100 % (lower end and point), yield loss, overkill and defect level 0, Cp 45.4, Cpk 4.54, IM3 median -58.8 dBc, offset sigma 2.77 mV, 2 of 40,000 stages outside the IM3 grid, no deck fell back to the transient operating point, 141 CPU minutes and 27 minutes of wall time. Nothing failed. An earlier run on revision 5e2fa86, whose decks found their operating points by gmin stepping, gave the same figures within 0.2 dB of IM3.

7. Layout
=========

Biquad B is drawn by ``layout/biquad_b.py`` with the kit's PCells. C1, C2 and both banks are unit arrays in one common-centroid block with a dummy ring, the pair devices of every transconductor are interdigitated with dummies, the folding sources, cascodes and sinks are matched in the same way, and the sensing resistors of each CMFB amplifier are interleaved. The block measures 600 by 509 um (305,440 um2). It has zero DRC errors and matches its schematic in LVS (``signoff run signoff/biquad.toml``), and its Q fitted between biquad A and the loads is 1.298 to 1.313 over the five corners (extracted).

.. image:: biquad_b_layout.png

8. Verification
===============

Every figure is judged by ``signoff run`` in CI (``.ci/run``, which calls ``make test``). ``signoff/lavbiq.toml`` holds the whole filter at the five corners, with biquad B extracted (capacitance only) and biquad A, the bias and the leaf blocks as schematics with estimated wire loads. ``signoff/biquad.toml`` holds biquad B alone: DRC, LVS, extraction and its Q. The rows held over mismatch use 30 fixed-seed samples of the kit's mismatch sections.

Three planted faults, each a patch applied to a copy of the project, must be caught, as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``fault_startup``
     - The start-up kick device takes its gate from the wrong node, so a dead bias stays dead
     - ``startup`` row
   * - ``fault_layout``
     - A mirrored capacitor unit takes its partner's half
     - LVS of biquad B
   * - ``fault_model``
     - The wide device of the bias core drawn with eight fingers instead of sixteen (mirror ratio 4, not 8)
     - ``model_yield`` row

The crossings of the ranges (slow transistors with fast passives, and the reverse, at both supplies and temperatures) were run outside CI and are recorded in the design review table. The model's IM3 grid is simulated on nominal biquads, so mismatch moves a sample's IM3 only through its Q and pole frequency, and the model's IM3 spread is not a mismatch result.
