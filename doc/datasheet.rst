==================
Lavbiq datasheet
==================

1. Description
==============

Lavbiq is a fourth-order Butterworth Gm-C anti-aliasing filter for IHP SG13G2 on the 1.2 V core supply. It is placed between a sensor front end and a column ADC, is driven from a 1 kohm differential source, and drives the ADC's two 2 pF sampling capacitors. The static pin ``lo`` selects the high range (-3 dB at 192.4 kHz at typical) or the low range (half of it). In the tuning mode (section 5) both cutoffs are locked to a 4.000 MHz reference clock, at 200 kHz and 100 kHz. With the tuning logic held in reset, the filter runs untrimmed in its default mode, whose figures are those of section 4.

Two biquads of one design are cascaded, biquad A (Q 0.541) and biquad B (Q 1.307), at the same pole frequency. Each is a two-integrator loop of four identical transconductors. A transconductor is an NMOS pair with an rppd degeneration resistor, folded into PMOS cascodes over cascoded NMOS sinks, so its output conductance is about 0.2 % of its Gm. Its Gm is the inverse of the degeneration resistor plus a MOS term that a constant-gm bias ties to another rppd resistor, so the cutoff follows 1/(R C) of two kit passives, and Q and range are set by capacitor ratios alone. Each integrating node holds a resistive-sensing common-mode feedback amplifier and a switched cap_cmim bank that doubles the node's capacitance for the low range. The whole filter is drawn, and every whole-filter figure below is simulated on the extracted top (section 8).

Because every biquad is the same circuit scaled by its capacitors, the Monte Carlo statistics of biquad B carry over to biquad A. A Python model (package ``lavbiq``) uses this to predict the yield, yield loss, overkill and defect level of a short production test without a Monte Carlo of the whole filter (section 7).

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

Every figure of this datasheet holds over the conditions below, except the tuned cutoffs of section 5.3, which hold at the supply and temperature at which the part was calibrated. The five corners at which they are simulated are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 85 C), slow_cold (the same at -40 C), fast (ff, bcs passives, 1.32 V, -40 C) and fast_hot (ff, wcs passives, 1.08 V, 85 C).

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

The figures below come from ``signoff run signoff/lavbiq.toml`` inside the ``.ci/run`` of revision 00bbad4 on a fresh clone (the CI run), unless a row names another run. Extracted figures are those of the drawn top, with its capacitance extracted by ``signoff``, inside the tuned top with the tuning logic co-simulated and held in reset. signoff marks these rows met on the schematic, because the tuning master and the tuned top's kit inverters and buffers are simulated from their SPICE netlists. The range columns span the five corners.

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
     - 154.8 to 241.7
     - 150 to 250
     - extracted, CI
   * - Low to high cutoff ratio
     -
     - 0.5005
     - 0.4967 to 0.5010
     - 0.485 to 0.515
     - extracted, CI
   * - IM3, high range (dBc)
     - 95 and 100 kHz, 80 mV peak each
     - -58.9
     - -59.3 to -49.6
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
     - -0.44
     - -0.63 to -0.37
     - -1.5 to 0.5
     - extracted, CI
   * - Deviation from a fourth-order Butterworth, high and low range (dB)
     - 0.01 to 3 times the cutoff
     - 0.07, 0.14
     - 0.26, 0.23 largest
     - 0.5 or less
     - extracted, CI
   * - Output noise (uV rms)
     - 1 to 200 kHz, high range
     - 176.0
     - tt only
     - 250 or less
     - extracted, CI
   * - Output offset sigma (mV)
     - 1.08 V, 85 C, 30 samples
     - 2.48
     - 2.46 to 2.48 (tt, slow, fast)
     - 8 or less
     - extracted, CI
   * - Supply current, high and low range (uA)
     - tt, from a transient
     - 232.7, 232.6
     - tt only
     - 260 or less
     - extracted, CI
   * - CMFB phase margin, worst of four loops, both ranges (deg)
     -
     - 68.3
     - 65.5 to 70.6
     - 50 or more
     - extracted, CI
   * - Start-up after the supply ramp (us)
     - worse of a 1 us and a 1 ms ramp
     - 25.8
     - 23.9 to 30.2
     - 100 or less
     - extracted, CI
   * - High-range -3 dB frequency over mismatch (kHz)
     - slow, 30 samples
     -
     - 153.6 to 155.0
     - 150 to 250
     - extracted, CI
   * - Cutoff ratio over mismatch, both ranges on one part
     - slow, 30 samples
     -
     - 0.49992 to 0.50016
     - 0.485 to 0.515
     - extracted, CI
   * - Tone level at which IM3 reaches -40 dBc (mV peak each)
     - 95 and 100 kHz, high range
     - 179
     - tt only
     - none
     - extracted, ``make linearity`` (section 6)
   * - Dynamic range (dB)
     - one tone at that level against the output noise
     - 56.7
     - tt only
     - none
     - extracted, ``make linearity`` (section 6)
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

5. Tuning mode
==============

In the tuning mode both cutoffs are locked to a 4.000 MHz reference clock. Every transconductor's degeneration resistor is a fixed part and seven binary-weighted segments, each shorted by an NMOS switch, split symmetrically about the midpoint of the string. One 7-bit code sets all eight transconductors of the filter and the replica of the tuning master. A larger code leaves more of the string in and gives a lower Gm. The reset code 64 gives the untrimmed resistor, so the filter with its tuning logic held in reset is the default mode of section 4.

The tuning master integrates the output current of a replica transconductor, driven by a fixed input voltage from an rppd reference string, onto a floating cap_cmim array for 16 clock periods, and a latched comparator compares the result with a threshold from the same string. The replica's input taps and its connection to the array are reversed halfway through each window, so its input offset cancels, and the comparator stores its own offset while the array is reset. A successive-approximation search of seven bits and one redundant step finds the code at which the replica's Gm over the array capacitance equals a fixed multiple of the clock frequency. The threshold lies half a step above the exact condition, so the search rounds to the nearest code. The master is powered down in its own current paths when the search ends.

5.1 Pins
--------

The tuned filter ``lavbiq_top`` adds the pins below to those of section 2.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk_ref
     - input
     - Reference clock, 4.000 MHz +/- 0.1 %, CMOS
   * - rst_n
     - input
     - Tuning reset, active low, asynchronous. While it is low the code is 64 (default mode), the master is off and no clock is needed
   * - tune
     - input
     - A rising edge starts a calibration, asynchronous to clk_ref. A request during a search restarts it
   * - done
     - output
     - High once the search has ended and the code is valid
   * - trim[6:0]
     - output
     - The code in use less 64, in two's complement, for production test

5.2 Calibration sequence
------------------------

A calibration starts by itself when rst_n is released and again on every rising edge of tune. The logic then runs the phases below, counted in periods of clk_ref.

.. list-table::
   :header-rows: 1

   * - Phase
     - Periods
     - Master
   * - Synchronisers (rst_n or tune)
     - 2 to 3
     - off
   * - Bias wait, until 160 periods have passed and ready is high
     - 160 or more
     - on, en high
   * - Each of eight steps: reset
     - 4
     - plates at vcm, comparator stores its offset
   * - Each step: first half of the window
     - 8
     - integrating, chop low
   * - Each step: second half of the window
     - 8
     - integrating, replica taps and plates reversed
   * - Each step: strobe
     - 1
     - comparator latches, the logic samples cmp at the end
   * - Done
     - until rst_n or tune
     - off, code held, done high

Steps 1 to 7 decide the bits from bit 6 down, keeping a trial bit when the comparator finds Gm too high. Step 8 compares at the found code again and adds one when Gm is still too high, so the final code is the smallest code whose decision is that Gm is not too high (at most 127). The whole sequence takes about 331 periods, 82.8 us.

5.3 Tuned figures
-----------------

The tuned figures below come from the ``tune`` bench at each corner: the calibration from the supply ramp with the 4.000 MHz clock through a 50 ohm source with 2 ns edges and the logic co-simulated, then the AC in both ranges and the high-range two-tone with the found code held, on the extracted filter with the master and the kit cells as schematics. They are extracted figures from the CI run (the ``.ci/run`` of revision 00bbad4 on a fresh clone).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
     - fast_hot
     - Limit
   * - High-range -3 dB frequency (kHz)
     - 200.40
     - 203.40
     - 202.84
     - 196.84
     - 202.07
     - 195 to 205 (stretch 198 to 202)
   * - Low-range -3 dB frequency (kHz)
     - 100.29
     - 101.42
     - 100.37
     - 98.86
     - 100.86
     - 97 to 103 (stretch 99 to 101)
   * - Low to high cutoff ratio
     - 0.5004
     - 0.4986
     - 0.4948
     - 0.5022
     - 0.4991
     - not a tuned row
   * - Found code
     - 56
     - 17
     - 24
     - 109
     - 20
     - 0 to 127
   * - IM3, 95 and 100 kHz, high range (dBc)
     - -58.4
     - -55.9
     - -46.6
     - -59.9
     - -56.4
     - -40 or lower
   * - Butterworth deviation, high and low range (dB)
     - 0.12, 0.19
     - 0.29, 0.35
     - 0.25, 0.16
     - 0.08, 0.06
     - 0.29, 0.37
     - 0.5 or less
   * - Request to done (us)
     - 82.5
     - 82.5
     - 83.0
     - 82.5
     - 82.5
     - 100 or less
   * - Supply current after done, high and low range (uA)
     - 232.7, 232.6
     - 251.1, 251.1
     - 154.4, 154.4
     - 203.0, 203.0
     - 251.6, 251.6
     - 260 or less at tt

The lock lies within -1.6 % (``fast``) and +1.7 % (``slow``) of 200 kHz, and the code moves from 17 at ``slow`` to 109 at ``fast``, inside the trim range. The transconductor alone reaches 1.461 to 1.476 times its reset-code Gm at code 0 and 0.767 to 0.775 times at code 127 over the corners, with the closed switches' on-resistance in the string, and every code step lowers Gm (by 0.23 to 1.00 %) (``gm_trim`` bench, schematic cell, CI run). The master draws 65.2 uA while it runs and 66 nA when it is off (``benches/cells/tune_master.sp`` at tt through ``signoff sim``, schematic, master of revision 2fdec54), so the supply current after done equals that of the default mode.

The code is held after done, so the tuned cutoffs hold at the supply and temperature of the calibration. A part tuned at 1.2 V and 27 C moves by +1.95 % at -40 C and -2.26 % at 85 C with its code held (high range, tt, extracted, CI run). A lower supply moves it down further, and the same part falls below 195 kHz at 1.08 V and 85 C. A part must be calibrated again (a rising edge of ``tune``) after a change of supply or temperature. During a calibration the filter runs on the search's codes, code 64 through the bias wait and then each trial code, so its cutoffs are those above only once done is high.

The tuned figures over 30 mismatch samples at ``slow`` are not part of CI, because each sample is a calibration transient of the extracted filter (``make tune_mismatch``). They have not been run.

6. Typical curves
=================

The response of the filter in both ranges at tt is shown below, against fourth-order Butterworth responses of the same cutoffs (extracted, ``make typical`` on revision 4a4b309).

.. image:: response.png

The output spectra of the two-tone tests in both ranges at tt are shown below (extracted, ``make typical`` on revision 4a4b309).

.. image:: twotone.png

.. image:: twotone_lo.png

IM3 in the high range against the level of each tone at tt is shown below (extracted, ``make linearity`` with the cells, layout and benches of revision 4a4b309, which gave the same figures to the printed digit as its first run on revision 04aa6b9). IM3 is -58.9 dBc at 80 mV, -46.4 dBc at 160 mV and -23.7 dBc at 240 mV peak each. It rises faster than the 2 dB per dB of a third-order term above 160 mV, because the tails of the transconductors leave saturation at the signal peaks there (the ``twotone`` bench at 160 mV reads -15.6 mV of tail headroom). The -40 dBc level, 179 mV peak each, is read on the segment between 160 and 240 mV. One tone of that level gives 0.169 V peak at the output, 56.7 dB above the integrated output noise of 176.1 uV rms.

.. image:: linearity.png

The model's distribution of the high-range cutoff at ``slow`` is shown below against 30 mismatch samples of the whole transistor filter at the same corner (model, and extracted, ``make slow`` on revision 4a4b309).

.. image:: cutoff_slow.png

7. Production test and yield
============================

7.1 Model
---------

The model takes its data from one command bench, ``model`` (``benches/model.py``), which runs at every corner in CI. At each corner it simulates 200 biquad B samples with the kit's mismatch sections, biquad B and the bias extracted, one bias instance and two biquads to a deck with a fixed seed a deck, so that the two biquads share the bias's draw. Both ranges of a sample are simulated on the same part, the low range after ``lo`` is switched by ``alter``. K, Q and pole frequency are fitted to each sample's response in both ranges, down to 10 dB below its DC gain, and its DC output offset is read at its operating point. ngspice finds that point by Newton from nodesets, every named net and bank plate of one nominal bias group's DC operating point at the corner. A start-up from a supply ramp of the first bias group a corner must reproduce the offsets of its two samples within 100 uV, and every sample must show a DC gain between 0.9 and 1.05, so a bias left in its zero-current state fails the bench. Nominal biquads (both extracted) give IM3 magnitude and phase on a grid of three values of Q and two tone pairs a row, and the ``.noise`` of biquad B gives its input-referred noise. The same bench simulates the extracted top in both ranges on one part for the model's cutoff and ratio errors.

The model fits a normal distribution to the sample vectors (log pole frequency, Q and K of both ranges, and offset), split into the share of the bias (the covariance between the two biquads of a bias instance) and the local share. A bootstrapped filter draws one bias deviation and two local ones, so its two stages share one bias sample. Biquad A is made from its sample by the lossy scaling of the two capacitances at the node loss of 2.5 % at which the capacitors were sized, and its low range carries the loss tangent of the range banks, which the sample's two ranges give. IM3 is interpolated bilinearly on the grid for each stage, and the two stages' products are summed as phasors, each weighted by the response of the stages around it at the tone and product frequencies. The yield counts the per-part limits of the specification (high-range -3 dB frequency, cutoff ratio, IM3 of the high range). Its figure is the lower end of a 95 % interval from 200 refits on bias groups resampled with replacement, the point estimate printed beside it. Cp and Cpk are those of the high-range cutoff.

7.2 Short test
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

7.3 Results
-----------

The model's figures at the five corners are given in the table below. They come from the ``model`` bench of the ``signoff run signoff/lavbiq.toml`` inside the CI run. The cutoff, ratio and IM3 figures are model figures, each built from 200 extracted biquad B samples. The transistor filter's cutoff and ratio are extracted figures of the drawn top from the same bench. The CPU time was measured with five corners and other benches sharing eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
     - fast_hot
   * - Model -3 dB frequency, high range (kHz)
     - 192.26
     - 155.48
     - 161.76
     - 240.96
     - 157.00
   * - Transistor filter -3 dB frequency, same bench (kHz)
     - 192.54
     - 155.48
     - 161.73
     - 241.70
     - 156.99
   * - Model cutoff error (%), limit 3
     - 0.146
     - 0.005
     - 0.014
     - 0.305
     - 0.007
   * - Cutoff mean and sigma over the bootstrapped filters (kHz)
     - 192.26, 0.51
     - 155.48, 0.40
     - 161.76, 0.55
     - 240.96, 0.73
     - 157.00, 0.40
   * - Cutoff ratio, model and transistor filter
     - 0.5002, 0.5004
     - 0.4999, 0.4999
     - 0.4961, 0.4966
     - 0.5004, 0.5008
     - 0.5002, 0.5002
   * - Model ratio error (%), limit 0.3
     - 0.029
     - 0.012
     - 0.102
     - 0.089
     - 0.009
   * - Cutoff ratio sigma over the bootstrapped filters
     - 0.00013
     - 0.00008
     - 0.00082
     - 0.00027
     - 0.00006
   * - Bank loss angle from the samples (deg)
     - -0.03
     - 0.01
     - 0.47
     - -0.03
     - -0.03
   * - IM3 median, high range (dBc)
     - -58.8
     - -58.8
     - -48.8
     - -56.8
     - -59.3
   * - Output offset sigma (mV)
     - 2.84
     - 2.87
     - 2.82
     - 2.78
     - 2.92
   * - Output noise, 1 to 200 kHz, nominal (uV rms)
     - 157.3
     - 181.7
     - 140.0
     - 123.9
     - 181.9
   * - Yield, lower end of 95 % interval and point (%)
     - 100, 100
     - 100, 100
     - 100, 100
     - 100, 100
     - 100, 100
   * - Yield loss, overkill, defect level (%)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0.32, 0.32, 0
     - 0, 0, 0
   * - Cp, Cpk of the high-range cutoff
     - 32.5, 27.43
     - 42.1, 4.62
     - 30.3, 7.12
     - 22.7, 4.11
     - 42.1, 5.89
   * - Start-up offset against the operating point (uV)
     - 0.003
     - 0.008
     - 0.006
     - 0.007
     - 0.003
   * - Monte Carlo decks on gmin stepping, and on the transient fallback, of 100
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 1, 0
   * - Bench CPU time (min), budget 10
     - 8.6
     - 8.4
     - 8.6
     - 9.5
     - 9.7

The yield counts the per-part limits of the specification (high-range cutoff, cutoff ratio, IM3). Offset and noise are reported beside it and are not counted. At ``slow``, the corner of the binding yield row, every bootstrapped filter passes, because the cutoff is more than 13 sigma above 150 kHz and IM3 is 18 dB under its limit. At ``fast`` the short test's cutoff reading, a Butterworth formula applied to one tone at 200 kHz, reads 64 of 20,000 good parts above the 248.5 kHz test limit (overkill 0.32 %), and 15 stages fall outside the IM3 grid and take its edge value. The model's offset sigma is that of the bootstrapped filters' output at each corner's own supply and temperature, while the filter's offset bench reads 2.36 to 2.40 mV over 30 samples at 1.08 V and 85 C (section 4).

``make yield`` was run on revision 866f8a5, whose cells, layout and model bench are those of the CI run, at ``slow`` with 1000 samples and six workers, on a machine with nothing else running. Its figures (model) were: cutoff 155.42 kHz against 155.48 kHz for the extracted filter (error 0.039 %), cutoff sigma 0.38 kHz, ratio 0.4998 against 0.4999 (error 0.014 %), yield 100 % (lower end and point), yield loss, overkill and defect level 0, Cp 44.1, Cpk 4.78, IM3 median -58.8 dBc, offset sigma 2.71 mV, no stage outside the IM3 grid, no deck on gmin stepping or the transient fallback, 25.2 CPU minutes and 4 min 50 s of wall time. Nothing failed.

8. Layout
=========

The whole filter is drawn by ``layout/lavbiq.py`` with the kit's PCells. Biquad A and biquad B share one floor plan. In each, C1, C2, the grounded common-mode capacitors and both banks are unit arrays in one common-centroid block with a dummy ring, the pair devices of every transconductor are interdigitated with dummies, the folding sources, cascodes and sinks are matched in the same way, and the sensing resistors of each CMFB amplifier are interleaved. In the bias, the K = 8 core pair is a common-centroid array with dummies, and the P and N units of the mirrors and references form matched arrays of their own. Every transconductor holds its degeneration string in a fixed part and seven binary segments, with the fourteen trim switches beside the strips. Each biquad carries the seven trim lines on Metal3 at the top of its lower channel, one line a bit, from edge to edge. The top places the bias, biquad A and biquad B in a row and joins them with straight metal, with vdd and vss rails, and its pins on metal at its edges. The trim lines and the four bias lines for the tuning master leave at its left edge. Each block has zero DRC errors and matches its schematic in LVS, and the top matches ``cells/lavbiq.spice`` as a whole. The blocks' sizes and their own figures are given in the table below (extracted, CI run).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Own row, over the five corners
   * - Biquad A
     - 602.7 x 517.6
     - 311,950
     - Q between the source and biquad B, 0.5343 to 0.5425 (0.530 to 0.552)
   * - Biquad B
     - 602.7 x 517.6
     - 311,950
     - Q between biquad A and the loads, 1.2960 to 1.3107 (1.280 to 1.333)
   * - Bias
     - 186.2 x 227.2
     - 42,314
     - Core current, 1.644 to 2.573 uA (1.479 to 2.828 uA)
   * - Filter (top)
     - 1425.6 x 517.6
     - 737,868
     - High-range -3 dB frequency, 154.8 to 241.8 kHz (150 to 250 kHz)

The whole layout is shown below, with the bias on the left, then biquad A and biquad B.

.. image:: lavbiq_layout.png

Biquad B is shown below at a larger scale.

.. image:: biquad_b_layout.png

9. Verification
===============

Every figure is judged by ``signoff run`` in CI (``.ci/run``, which calls ``make test``). ``signoff/lavbiq.toml`` holds the whole filter at the five corners, with the drawn top extracted (capacitance only), and the model bench with biquad B and the bias from their own extractions. ``signoff/biquad_a.toml``, ``biquad.toml``, ``bias.toml`` and ``top.toml`` hold each drawn block alone: DRC, LVS, extraction and one row. The rows held over mismatch use 30 fixed-seed samples of the kit's mismatch sections.

The tuning logic is judged by the ``logic`` bench (its self-checking testbench and both reset tests in Icarus) and the ``flow`` bench (the stock OpenROAD flow of the kit, routed with no violation and no negative slack at the slow and fast corners with a 5 % derate at 4 MHz). The tuned filter is judged by the ``tune`` bench of section 5.3 at the five corners, and every default-mode bench runs on the tuned top with the logic co-simulated and held in reset.

Five planted faults, each a patch applied to a copy of the project, must be caught, as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``fault_startup``
     - The start-up kick device takes its gate from the wrong node, in the schematic and the layout, so it holds the mirror gate low once the core runs and the common mode never settles
     - ``startup`` row
   * - ``fault_layout``
     - A mirrored capacitor unit takes its partner's half
     - LVS of biquad B
   * - ``fault_model``
     - The wide device of the bias core drawn with eight fingers instead of sixteen (mirror ratio 4, not 8), in the schematic and the layout
     - ``model_yield`` row (yield 0 %, cutoff 139.7 kHz at ``slow``)
   * - ``fault_logic``
     - The search keeps a trial bit on the wrong comparator polarity
     - ``logic_failures`` row
   * - ``fault_logic_reset``
     - The reset synchroniser waits for a clock edge instead of resetting at once
     - ``logic_reset_unknowns_still`` row (unknown outputs with the clock held still)

The crossings of the ranges (slow transistors with fast passives, and the reverse, at both supplies and temperatures) were run outside CI and are recorded in the design review table, the two with the least margin again on the extracted top. The model's IM3 grid is simulated on nominal biquads, so mismatch moves a sample's IM3 only through its Q and pole frequency, and the model's IM3 spread is not a mismatch result.
