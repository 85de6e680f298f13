Cut-down two-tone deck that names inner nets, for the net lookup tests
.include cells.spice
vdd vdd 0 1.2
xdut vdd vss inp inn outp outn vss vcm lavbiq
ed_a d_a vss xdut.xa_xgm1_sp vss 1
eg_a g_a vss xdut.nbias vss 1
xr_a d_a g_a vss vss sg13_lv_nmos w=60u l=15u
+ ng=6
.save @n.xr_a.nsg13_lv_nmos[vds] v(xdut.midp)
.control
let core = v(xdut.xbias_ng)
.endc
.end
