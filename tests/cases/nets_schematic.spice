* A cut-down top level of schematics
.subckt lavbiq vdd vss inp inn outp outn lo vcm
xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias
xa vdd vss inp inn midp midn lo nbias pbias pcas ncas vcm lavbiq_biquad_a
.ends lavbiq
.subckt lavbiq_bias vdd vss nbias pbias pcas ncas vcm
xm_core ng ng vss vss sg13_lv_nmos w=12u l=3u ng=2
.ends lavbiq_bias
.subckt lavbiq_biquad_a vdd vss inp inn outp outn lo nbias pbias pcas ncas vcm
xgm1 vdd vss inp inn n1p n1n cmfb1 nbias pbias pcas ncas lavbiq_gm
xbank1 vdd vss n1p n1n lo lavbiq_capbank wc=77.10u lc=77.10u
.ends lavbiq_biquad_a
.subckt lavbiq_gm vdd vss inp inn outp outn cmfb nbias pbias pcas ncas
xm_tailp sp nbias vss vss sg13_lv_nmos w=60u l=15u ng=6
rdeg sp sn 60k
.ends lavbiq_gm
.subckt lavbiq_capbank vdd vss p n lo wc=50u lc=50u
xc p n cap_cmim w={wc} l={lc}
.ends lavbiq_capbank
