* ----------------------------------------------------------------------
* lavbiq_cmfb.spice  Resistive-sensing common-mode feedback amplifier
* ----------------------------------------------------------------------

.subckt lavbiq_cmfb vdd vss outp outn vcm cmfb nbias pcas

* ---- common-mode sensing -----------------------------------------------------
* 2.0 Mohm a side at tt, most of the 2.5 % node loss. It follows Gm over
* the corners, because both rest on rppd. Thirty segments a side, as the
* layout interleaves them.
xr_sensep1   outp     sensep1  vss  rppd  w=0.5u l=130u
xr_sensep2   sensep1  sensep2  vss  rppd  w=0.5u l=130u
xr_sensep3   sensep2  sensep3  vss  rppd  w=0.5u l=130u
xr_sensep4   sensep3  sensep4  vss  rppd  w=0.5u l=130u
xr_sensep5   sensep4  sensep5  vss  rppd  w=0.5u l=130u
xr_sensep6   sensep5  sensep6  vss  rppd  w=0.5u l=130u
xr_sensep7   sensep6  sensep7  vss  rppd  w=0.5u l=130u
xr_sensep8   sensep7  sensep8  vss  rppd  w=0.5u l=130u
xr_sensep9   sensep8  sensep9  vss  rppd  w=0.5u l=130u
xr_sensep10  sensep9  sensep10 vss  rppd  w=0.5u l=130u
xr_sensep11  sensep10 sensep11 vss  rppd  w=0.5u l=130u
xr_sensep12  sensep11 sensep12 vss  rppd  w=0.5u l=130u
xr_sensep13  sensep12 sensep13 vss  rppd  w=0.5u l=130u
xr_sensep14  sensep13 sensep14 vss  rppd  w=0.5u l=130u
xr_sensep15  sensep14 sensep15 vss  rppd  w=0.5u l=130u
xr_sensep16  sensep15 sensep16 vss  rppd  w=0.5u l=130u
xr_sensep17  sensep16 sensep17 vss  rppd  w=0.5u l=130u
xr_sensep18  sensep17 sensep18 vss  rppd  w=0.5u l=130u
xr_sensep19  sensep18 sensep19 vss  rppd  w=0.5u l=130u
xr_sensep20  sensep19 sensep20 vss  rppd  w=0.5u l=130u
xr_sensep21  sensep20 sensep21 vss  rppd  w=0.5u l=130u
xr_sensep22  sensep21 sensep22 vss  rppd  w=0.5u l=130u
xr_sensep23  sensep22 sensep23 vss  rppd  w=0.5u l=130u
xr_sensep24  sensep23 sensep24 vss  rppd  w=0.5u l=130u
xr_sensep25  sensep24 sensep25 vss  rppd  w=0.5u l=130u
xr_sensep26  sensep25 sensep26 vss  rppd  w=0.5u l=130u
xr_sensep27  sensep26 sensep27 vss  rppd  w=0.5u l=130u
xr_sensep28  sensep27 sensep28 vss  rppd  w=0.5u l=130u
xr_sensep29  sensep28 sensep29 vss  rppd  w=0.5u l=130u
xr_sensep30  sensep29 sense    vss  rppd  w=0.5u l=130u
xr_sensen1   outn     sensen1  vss  rppd  w=0.5u l=130u
xr_sensen2   sensen1  sensen2  vss  rppd  w=0.5u l=130u
xr_sensen3   sensen2  sensen3  vss  rppd  w=0.5u l=130u
xr_sensen4   sensen3  sensen4  vss  rppd  w=0.5u l=130u
xr_sensen5   sensen4  sensen5  vss  rppd  w=0.5u l=130u
xr_sensen6   sensen5  sensen6  vss  rppd  w=0.5u l=130u
xr_sensen7   sensen6  sensen7  vss  rppd  w=0.5u l=130u
xr_sensen8   sensen7  sensen8  vss  rppd  w=0.5u l=130u
xr_sensen9   sensen8  sensen9  vss  rppd  w=0.5u l=130u
xr_sensen10  sensen9  sensen10 vss  rppd  w=0.5u l=130u
xr_sensen11  sensen10 sensen11 vss  rppd  w=0.5u l=130u
xr_sensen12  sensen11 sensen12 vss  rppd  w=0.5u l=130u
xr_sensen13  sensen12 sensen13 vss  rppd  w=0.5u l=130u
xr_sensen14  sensen13 sensen14 vss  rppd  w=0.5u l=130u
xr_sensen15  sensen14 sensen15 vss  rppd  w=0.5u l=130u
xr_sensen16  sensen15 sensen16 vss  rppd  w=0.5u l=130u
xr_sensen17  sensen16 sensen17 vss  rppd  w=0.5u l=130u
xr_sensen18  sensen17 sensen18 vss  rppd  w=0.5u l=130u
xr_sensen19  sensen18 sensen19 vss  rppd  w=0.5u l=130u
xr_sensen20  sensen19 sensen20 vss  rppd  w=0.5u l=130u
xr_sensen21  sensen20 sensen21 vss  rppd  w=0.5u l=130u
xr_sensen22  sensen21 sensen22 vss  rppd  w=0.5u l=130u
xr_sensen23  sensen22 sensen23 vss  rppd  w=0.5u l=130u
xr_sensen24  sensen23 sensen24 vss  rppd  w=0.5u l=130u
xr_sensen25  sensen24 sensen25 vss  rppd  w=0.5u l=130u
xr_sensen26  sensen25 sensen26 vss  rppd  w=0.5u l=130u
xr_sensen27  sensen26 sensen27 vss  rppd  w=0.5u l=130u
xr_sensen28  sensen27 sensen28 vss  rppd  w=0.5u l=130u
xr_sensen29  sensen28 sensen29 vss  rppd  w=0.5u l=130u
xr_sensen30  sensen29 sense    vss  rppd  w=0.5u l=130u
* 0.43 pF across each resistor swamps the end capacitance of the resistors and
* the amplifier gate at the sense node, so the divider stays flat.
xc_ffp      outp   sense          cap_cmim w=17u  l=17u
xc_ffn      outn   sense          cap_cmim w=17u  l=17u

* ---- error amplifier ---------------------------------------------------------
* The pair devices are the input pair's 6 um fingers at its current density,
* on split tails, so their sources sit at the cells' tail drain voltage. The
* resistor between the sources sets the loop crossover below the cmfb node
* pole at the light nodes and carries no DC current.
xm_sense    bal    sense  srcs   vss sg13_lv_nmos w=12u l=3u ng=2
xm_ref      cmfb   vcm    srcr   vss sg13_lv_nmos w=12u l=3u ng=2
xr_deg1     srcs   deg1   vss        rppd         w=1u  l=45u
xr_deg2     deg1   deg2   vss        rppd         w=1u  l=45u
xr_deg3     deg2   deg3   vss        rppd         w=1u  l=45u
xr_deg4     deg3   srcr   vss        rppd         w=1u  l=45u
xm_tails    srcs   nbias  vss    vss sg13_lv_nmos w=20u l=15u ng=2
xm_tailr    srcr   nbias  vss    vss sg13_lv_nmos w=20u l=15u ng=2

* ---- loads -------------------------------------------------------------------
* Two P units a side under a cascode on pcas, a copy of the folding source
* and its cascode, so that at balance the cmfb unit of each cell side
* carries half the amplifier's side current at the folding node's Vds.
* Plain diodes sit at a larger Vds, and with the folding sources near
* their Vdsat the nodes then settled 15 mV below vcm.
xm_diode    cmfbu  cmfb   vdd    vdd sg13_lv_pmos w=28u l=5u ng=2
xm_diodec   cmfb   pcas   cmfbu  vdd sg13_lv_pmos w=10u l=1u
xm_balance  balu   bal    vdd    vdd sg13_lv_pmos w=28u l=5u ng=2
xm_balancec bal    pcas   balu   vdd sg13_lv_pmos w=10u l=1u

.ends lavbiq_cmfb
