* ----------------------------------------------------------------------
* lavbiq_biquad_b.spice  Gm-C biquad, Q 1.307, output section
* ----------------------------------------------------------------------

.subckt lavbiq_biquad_b vdd vss inp inn outp outn lo nbias pbias pcas ncas vcm trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6

* ----------------------------------------------------------------------
* Transconductors
* ----------------------------------------------------------------------
* Gm2 and Gm4 take their inputs crossed, so they feed back with inversion.
xgm1 vdd vss inp  inn  n1p  n1n  cmfb1 nbias pbias pcas ncas trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 lavbiq_gm
xgm2 vdd vss outn outp n1p  n1n  cmfb1 nbias pbias pcas ncas trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 lavbiq_gm
xgm3 vdd vss n1p  n1n  outp outn cmfb2 nbias pbias pcas ncas trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 lavbiq_gm
xgm4 vdd vss outn outp outp outn cmfb2 nbias pbias pcas ncas trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 lavbiq_gm

* ----------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------
xcmfb1 vdd vss n1p  n1n  vcm cmfb1 nbias pcas lavbiq_cmfb
xcmfb2 vdd vss outp outn vcm cmfb2 nbias pcas lavbiq_cmfb

* ----------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------
* Each is two antiparallel halves, so both sides carry one bottom plate.
* Tuned at tt from a second-order fit of the extracted section for a pole
* of 192.4 kHz and Q 1.3066, with the cells, the common-mode capacitors, the
* banks' off state, the drawn wiring and the 2 pF loads counted. The
* layout draws each half as units of the same total (layout/lavbiq.py).
xc1p n1p  n1n  cap_cmim w=44.57u l=44.57u
xc1n n1n  n1p  cap_cmim w=44.57u l=44.57u
xc2p outp outn cap_cmim w=63.34u l=63.34u
xc2n outn outp cap_cmim w=63.34u l=63.34u

* Only n1 is light here, because the output carries the 2 pF sampling loads.
xcg1p n1p  vss cap_cmim w=25.8u l=25.8u
xcg1n n1n  vss cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------
* Range banks
* ----------------------------------------------------------------------
* Each bank equals its node's total, so lo halves the cutoff. Tuned at tt
* for a fitted low-range pole of exactly half the high-range one.
xbank1 vdd vss n1p  n1n  lo lavbiq_capbank wc=48.35u lc=48.35u
xbank2 vdd vss outp outn lo lavbiq_capbank wc=68.11u lc=68.11u

.ends lavbiq_biquad_b
