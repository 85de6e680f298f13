* A cut-down biquad B in the form that extraction writes, for the probe tests
.subckt lavbiq_biquad_b vdd vss inp inn outp outn lo nbias pbias pcas ncas vcm
X1 cmfb1 pcas xcmfb1_cmfbu vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X2 xcmfb1_cmfbu cmfb1 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X3 cmfb1 vcm xcmfb1_srcr vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u pre_layout=0
X4 xgm1_foldp cmfb1 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X5 xgm2_foldn cmfb1 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X6 cmfb2 vcm xcmfb2_srcr vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u pre_layout=0
X7 xgm3_foldp cmfb2 vdd vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=5u pre_layout=0
X8 net_1_2 net_3_4 vss rppd l=0.13m w=0.5u b=0
Cw0 cmfb1 cmfb2 2.1576e-16
Cw1 cmfb1 vss 9.0e-15
.ends lavbiq_biquad_b
