Lavbiq tuning reset during a search and a request while running
* ----------------------------------------------------------------------
* tune_mixed.sp  rst_n mid-search, then a request under signal
* ----------------------------------------------------------------------

* benches/tune.py writes header.spice and netlist.spice as for the
* calibration and sets the times marked @...@.
.include header.spice
.include netlist.spice

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0

* ----------------------------------------------------------------------
* Reference clock and controls
* ----------------------------------------------------------------------
* rst_n is released, pulled low for 1 us in the middle of the first
* search, and released again. tune rises once the second search is done.
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclock clock_source clk_ref 50
vreset reset_source 0 pwl(0 0 @release@ 0 @release_edge@ {vdd}
+      @pull@ {vdd} @pull_edge@ 0 @again@ 0 @again_edge@ {vdd})
rreset reset_source rst_n 50
vtune  tune_source 0 pwl(0 0 @request@ 0 @request_edge@ {vdd})
rtune  tune_source tune 50
vlo    lo_source 0 0
rlo    lo_source lo 50

* 20 kHz at 160 mV peak differential through the 1 kohm source
.param tone=0.16
ecm   cm  0  vcm 0 1
vinp  sp  cm sin(0 {tone/2} 20k)
vinn  sn  cm sin(0 {-tone/2} 20k)
rinp  sp  inp 500
rinn  sn  inn 500

xdut vdd vss inp inn outp outn lo vcm clk_ref rst_n tune done
+    trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp outp vss 2p
cldn outn vss 2p

.save v(done) v(rst_n) v(tune) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+     v(outp) v(outn)

.control
set num_threads=1
tran 10n @stop@ 0 20n
let half = @vdd[dc] / 2
let code = 64 + 32 * (v(trim5) / @vdd[dc]) + 16 * (v(trim4) / @vdd[dc]) + 8 * (v(trim3) / @vdd[dc])
+          + 4 * (v(trim2) / @vdd[dc]) + 2 * (v(trim1) / @vdd[dc]) + v(trim0) / @vdd[dc]
+          - 64 * (v(trim6) / @vdd[dc])

* code while the search runs, and 50 ns after rst_n falls
meas tran searching_code find code at=@pull@
meas tran pulled_code    find code at=@pulled_at@

* the search after the second release, and the one after the request
meas tran reset_done     when v(done)=$&half rise=1
meas tran reset_code     find code at=@request@
meas tran request_done   when v(done)=$&half rise=2
meas tran request_code   find code at=@read_at@
let reset_done_us   = (reset_done - @again@) * 1e6
let request_done_us = (request_done - @request@) * 1e6
print searching_code pulled_code reset_done_us reset_code request_done_us request_code
wrdata mixed.txt v(outp)-v(outn) v(done) v(rst_n) v(tune) code
.endc
.end
