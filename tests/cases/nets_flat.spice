* A cut-down flat top level in the form that extraction writes
.subckt lavbiq vdd vss inp inn outp outn lo vcm
X0 xa_xgm1_sp nbias vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=15u pre_layout=0
X1 xbias_ng xbias_ng vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u pre_layout=0
X2 midp midn cap_cmim l=16.16u w=16u
Cw0 xa_xgm1_sp vss 1.2e-15
Rfloat0 net_1_2 0 1e15
.ends lavbiq
