* ----------------------------------------------------------------------
* lavbiq_top.spice  Tuned filter with its master, drivers and logic
* ----------------------------------------------------------------------

.subckt lavbiq_top vdd vss inp inn outp outn lo vcm clk_ref rst_n tune done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6

* ----------------------------------------------------------------------
* Tuning logic
* ----------------------------------------------------------------------
* The deck names the logic's model (lavbiq_tune_logic), because it points at
* the co-simulation build under the project's root. The bridges only turn
* levels into bits and back; every analog net is driven by kit cells.
.model lavbiq_top_sense adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model lavbiq_top_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

asense [clk_ref rst_n tune ready cmp] [d_clk d_rst_n d_tune d_ready d_cmp] lavbiq_top_sense
alogic [d_cmp d_ready d_tune d_rst_n d_clk]
+      [d_done d_strobe d_chop d_reset d_en d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+      lavbiq_tune_logic
alevel [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6 d_en d_reset d_chop d_strobe d_done]
+      [trim0 trim1 trim2 trim3 trim4 trim5 trim6 en reset chop strobe done] lavbiq_top_level

xtuned vdd vss inp inn outp outn lo vcm trim0 trim1 trim2 trim3 trim4 trim5 trim6
+      en reset chop strobe ready cmp lavbiq_tuned

.ends lavbiq_top

* ----------------------------------------------------------------------
* Filter, master and their drivers
* ----------------------------------------------------------------------
* The tuning bench holds a found code on these pins for its AC and two-tone
* runs, because the co-simulated logic shows only its reset state to an
* operating point.
.subckt lavbiq_tuned vdd vss inp inn outp outn lo vcm trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ en reset chop strobe ready cmp

* trim bus, high shorts a segment
* The word is the code less 64, so bits 0 to 5 are inverted once and bit 6
* twice to give each switch gate its code bit's complement.
xinv0  trimb0 trim0 vdd vss sg13g2_inv_1
xinv1  trimb1 trim1 vdd vss sg13g2_inv_1
xinv2  trimb2 trim2 vdd vss sg13g2_inv_1
xinv3  trimb3 trim3 vdd vss sg13g2_inv_1
xinv4  trimb4 trim4 vdd vss sg13g2_inv_1
xinv5  trimb5 trim5 vdd vss sg13g2_inv_1
xbuf6  trimb6 trim6 vdd vss sg13g2_buf_1

* master controls
xbufen  en_m     en     vdd vss sg13g2_buf_1
xbufrst reset_m  reset  vdd vss sg13g2_buf_1
xbufch  chop_m   chop   vdd vss sg13g2_buf_1
xbufst  strobe_m strobe vdd vss sg13g2_buf_1

xfilter vdd vss inp inn outp outn lo vcm trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6
+       nbias pbias pcas ncas lavbiq
xmaster vdd vss nbias pbias pcas ncas vcm trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6
+       en_m reset_m chop_m strobe_m ready cmp lavbiq_tune_master

.ends lavbiq_tuned
