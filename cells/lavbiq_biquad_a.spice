* ----------------------------------------------------------------------
* lavbiq_biquad_a.spice  Gm-C biquad, Q 0.541, first section
* ----------------------------------------------------------------------

.subckt lavbiq_biquad_a vdd vss inp inn outp outn lo nbias pbias vcm

* ----------------------------------------------------------------------
* Transconductors
* ----------------------------------------------------------------------
* Gm2 and Gm4 take their inputs crossed, so they feed back with inversion.
xgm1 vdd vss inp  inn  n1p  n1n  cmfb1 nbias pbias lavbiq_gm
xgm2 vdd vss outn outp n1p  n1n  cmfb1 nbias pbias lavbiq_gm
xgm3 vdd vss n1p  n1n  outp outn cmfb2 nbias pbias lavbiq_gm
xgm4 vdd vss outn outp outp outn cmfb2 nbias pbias lavbiq_gm

* ----------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------
xcmfb1 vdd vss n1p  n1n  vcm cmfb1 nbias lavbiq_cmfb
xcmfb2 vdd vss outp outn vcm cmfb2 nbias lavbiq_cmfb

* ----------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------
* Each is two antiparallel halves, so both sides carry one bottom plate.
* Tuned at tt for a fitted pole of 192 kHz and Q 0.541, which takes
* C1 = 18.3 pF and C2 = 5.8 pF in all with the cells, the common-mode
* capacitors and the banks' off state counted.
xc1p n1p  n1n  cap_cmim w=76.31u l=76.31u
xc1n n1n  n1p  cap_cmim w=76.31u l=76.31u
xc2p outp outn cap_cmim w=38.18u l=38.18u
xc2n outn outp cap_cmim w=38.18u l=38.18u

* Both nodes of this section are light, so 1 pF a side to ground brings
* their common-mode load within a factor of three of the loaded output.
xcg1p n1p  vss cap_cmim w=25.8u l=25.8u
xcg1n n1n  vss cap_cmim w=25.8u l=25.8u
xcg2p outp vss cap_cmim w=25.8u l=25.8u
xcg2n outn vss cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------
* Range banks
* ----------------------------------------------------------------------
* Each bank equals its node's total, so lo halves the cutoff. Tuned at tt
* for a fitted low-range pole of exactly half the high-range one.
xbank1 vdd vss n1p  n1n  lo lavbiq_capbank wc=78.18u lc=78.18u
xbank2 vdd vss outp outn lo lavbiq_capbank wc=44.25u lc=44.25u

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
cwire_n1p  n1p  vss 40f
cwire_n1n  n1n  vss 40f
cwire_outp outp vss 40f
cwire_outn outn vss 40f

.ends lavbiq_biquad_a
