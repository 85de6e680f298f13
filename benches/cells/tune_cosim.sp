Lavbiq tuning logic in ngspice co-simulation
* ----------------------------------------------------------------------
* tune_cosim.sp  Calibration against a code threshold
* ----------------------------------------------------------------------

* Needs the Verilator build of the logic (make cosim), and runs from this
* folder. With thr = 82.3 the search ends on code 83 (trim 0010011), which
* also shows the order of the output vector.

.param vdd=1.2
.param thr=82.3

* ---------------------------------------------------------------------------
* Clock, reset and request
* ---------------------------------------------------------------------------
* Rising edges at 125 ns + k 250 ns, rst_n released at 1 us
vclk     clk_a   0  pulse(0 {vdd} 125n 2n 2n 123n 250n)
vrst     rstn_a  0  pwl(0 0 1u 0 1.002u {vdd})
vtune    tune_a  0  0

ain      [clk_a rstn_a tune_a cmp_a] [clk rstn tune cmp] level
.model level adc_bridge(in_low=0.5 in_high=0.7)

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
alogic   [cmp ready tune rstn clk]
+        [done strobe chop reset en t6 t5 t4 t3 t2 t1 t0] tune_logic
.model tune_logic d_cosim(simulation="../../build/logic/lavbiq_tune_cosim.so")

aout     [done strobe chop reset en t6 t5 t4 t3 t2 t1 t0]
+        [done_a strobe_a chop_a reset_a en_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* ---------------------------------------------------------------------------
* Master stand-in
* ---------------------------------------------------------------------------
* Bias ready 1 us after en
aready   en ready bias_delay
.model bias_delay d_buffer(rise_delay=1u fall_delay=1n)

* Gm too high (cmp = 1) below the threshold code
bcode    code_a  0  v = 64*(1 - v(t6_a)/{vdd}) + (32*v(t5_a) + 16*v(t4_a) + 8*v(t3_a)
+                     + 4*v(t2_a) + 2*v(t1_a) + v(t0_a))/{vdd}
bcmp     cmp_a   0  v = v(code_a) < {thr} ? {vdd} : 0

.control
set num_threads=1
op
echo "op trim gates (V):"
print v(t6_a) v(t5_a) v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) v(en_a) v(done_a)
tran 10n 90u
meas tran done_at when v(done_a)=0.6 rise=1
meas tran code   find v(code_a) at=89u
* Every output at the end, in the order of the output vector
meas tran done_end   find v(done_a)   at=89u
meas tran strobe_end find v(strobe_a) at=89u
meas tran chop_end   find v(chop_a)   at=89u
meas tran reset_end  find v(reset_a)  at=89u
meas tran en_end     find v(en_a)     at=89u
meas tran t6_end     find v(t6_a)     at=89u
meas tran t5_end     find v(t5_a)     at=89u
meas tran t4_end     find v(t4_a)     at=89u
meas tran t3_end     find v(t3_a)     at=89u
meas tran t2_end     find v(t2_a)     at=89u
meas tran t1_end     find v(t1_a)     at=89u
meas tran t0_end     find v(t0_a)     at=89u
let done_us = (done_at - 1u)*1e6
print done_us
.endc
.end
