* A cut-down top level in the form that extraction writes, flat, for the probe tests
.subckt lavbiq vdd vss inp inn outp outn lo vcm
X1 xa_cmfb1 pcas xa_xcmfb1_cmfbu vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X2 xa_xcmfb1_cmfbu xa_cmfb1 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X3 xa_xgm1_foldp xa_cmfb1 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X4 xa_cmfb2 vcm xa_xcmfb2_srcr vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u pre_layout=0
X5 xa_xgm3_foldn xa_cmfb2 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X6 xb_cmfb1 vcm xb_xcmfb1_srcr vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u pre_layout=0
X7 xb_xgm2_foldp xb_cmfb1 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X8 xb_cmfb2 vcm xb_xcmfb2_srcr vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u pre_layout=0
X9 xb_xgm4_foldn xb_cmfb2 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X10 xbias_ng xbias_ng vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u pre_layout=0
X11 midp midn cap_cmim l=16.16u w=16u
Cw0 xa_cmfb1 vss 9.0e-15
Cw1 xb_cmfb2 midp 2.1e-16
.ends lavbiq
