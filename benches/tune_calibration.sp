Lavbiq calibration from the supply ramp
* ----------------------------------------------------------------------
* tune_calibration.sp  Search from power-up against the 4 MHz reference
* ----------------------------------------------------------------------

* benches/tune.py writes header.spice and netlist.spice (the filter, the
* master, the tuned top, the kit cells and the logic's model), and sets
* the times marked @...@.
.include header.spice
.include netlist.spice

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0

* ----------------------------------------------------------------------
* Reference clock and controls
* ----------------------------------------------------------------------
* 4.000 MHz with 2 ns edges from a 50 ohm source, from the first instant,
* and rst_n released 1 us after the supply ramp has ended
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclock clock_source clk_ref 50
vreset reset_source 0 pwl(0 0 @release@ 0 @release_edge@ {vdd})
rreset reset_source rst_n 50
vtune  tune_source 0 0
rtune  tune_source tune 50
vlo    lo_source 0 pwl(0 0 @lo_at@ 0 @lo_edge@ {vdd})
rlo    lo_source lo 50

* quiet input at vcm through the 1 kohm differential source
ecm  cm 0 vcm 0 1
rinp cm inp 500
rinn cm inn 500

xdut vdd vss inp inn outp outn lo vcm clk_ref rst_n tune done
+    trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp outp vss 2p
cldn outn vss 2p

.save v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) i(vdd)

.control
set num_threads=1
tran 10n @stop@ 0 20n
let half = @vdd[dc] / 2
meas tran done_at when v(done)=$&half rise=1
let done_us = (done_at - @release@) * 1e6
print done_us

* final word, read at the end of the run
meas tran bit0 find v(trim0) at=@read_at@
meas tran bit1 find v(trim1) at=@read_at@
meas tran bit2 find v(trim2) at=@read_at@
meas tran bit3 find v(trim3) at=@read_at@
meas tran bit4 find v(trim4) at=@read_at@
meas tran bit5 find v(trim5) at=@read_at@
meas tran bit6 find v(trim6) at=@read_at@
print bit0 bit1 bit2 bit3 bit4 bit5 bit6

@supply_reading@
.endc
.end
