Lavbiq calibration requests and resets while the filter runs
* ----------------------------------------------------------------------
* tune_mixed.sp  Requests after done and a reset mid-search
* ----------------------------------------------------------------------

* Runs by hand in the calibration folder of a tune bench run, which holds
* header.spice and netlist.spice (ngspice -b tune_mixed.sp there).
.include header.spice
.include netlist.spice

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0

* ----------------------------------------------------------------------
* Reference clock and controls
* ----------------------------------------------------------------------
* rst_n is released at 2 us, so the first search starts by itself. tune
* rises at 100 us, after done, and again at 140 us, during the search that
* the first request started. rst_n falls at 200 us, during the restarted
* search, and rises again at 210 us.
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclock clock_source clk_ref 50
vreset reset_source 0 pwl(0 0 2u 0 2.002u {vdd} 200u {vdd} 200.002u 0 210u 0 210.002u {vdd})
rreset reset_source rst_n 50
vtune  tune_source 0 pwl(0 0 100u 0 100.002u {vdd} 101u {vdd} 101.002u 0
+                        140u 0 140.002u {vdd} 141u {vdd} 141.002u 0)
rtune  tune_source tune 50
vlo    lo_source 0 0
rlo    lo_source lo 50

* 20 kHz, 80 mV peak differential through the 1 kohm source
ecm  cm 0 vcm 0 1
vinp sp cm sin(0 0.04 20k)
vinn sn cm sin(0 -0.04 20k)
rinp sp inp 500
rinn sn inn 500

xdut vdd vss inp inn outp outn lo vcm clk_ref rst_n tune done
+    trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp outp vss 2p
cldn outn vss 2p

.save v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(rst_n) v(tune)
.save v(outp) v(outn) v(xdut.en) i(vdd)

.control
set num_threads=1
tran 10n 305u 0 20n
let half = @vdd[dc] / 2
let word = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5)) / @vdd[dc]
let code = word + 64 * (1 - v(trim6) / @vdd[dc])
let vout = v(outp) - v(outn)

* ---- every rise and fall of done ----
* done rises once after the release at 2 us and once after the release at
* 210 us, and never for the requests, whose searches are cut short.
meas tran done_rise1 when v(done)=$&half rise=1
meas tran done_fall1 when v(done)=$&half fall=1
meas tran done_rise2 when v(done)=$&half rise=2
let first_done_us = (done_rise1 - 2u) * 1e6
let request_done_fall_us = (done_fall1 - 100u) * 1e6
let reset_done_us = (done_rise2 - 210u) * 1e6
print first_done_us request_done_fall_us reset_done_us

* ---- code at each stage ----
meas tran code_first find code at=99u
meas tran code_searching find code at=139.9u
meas tran code_restarted find code at=142u
meas tran code_before_reset find code at=199.9u
meas tran code_reset find code at=200.05u
meas tran code_released find code at=209.9u
meas tran code_final find code at=304u
print code_first code_searching code_restarted code_before_reset code_reset code_released code_final

* ---- filter output while the code is held ----
meas tran out_first pp vout from=50u to=99u
meas tran out_final pp vout from=255u to=304u
let out_first_mv = out_first * 1e3
let out_final_mv = out_final * 1e3
print out_first_mv out_final_mv
wrdata mixed.txt code v(done) v(xdut.en) vout
.endc
.end
