.subckt gm_aux in ref sum vdd vss vbp boost settle

* IN HALF
* inverter on in, drains at sum
XMNI sum in vss vss sg13_lv_nmos w=210u l=0.8u ng=20 ad=35.7p as=39.27p pd=216.8u ps=238.5u   $ 168 um2 against flicker
XMPI sum gpi vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40 ad=68p as=71.4p pd=413.6u ps=435.2u

* PMOS gate coupling, 60 pF
* Top plates on in, so the bottom plates load gpi with their 0.4 pF to the substrate rather than in.
XCI1 in gpi cap_cmim w=30u l=30u
XCI2 in gpi cap_cmim w=30u l=30u
XCI3 in gpi cap_cmim w=30u l=30u
XCI4 in gpi cap_cmim w=30u l=30u
XCI5 in gpi cap_cmim w=30u l=30u
XCI6 in gpi cap_cmim w=30u l=30u
XCI7 in gpi cap_cmim w=30u l=30u
XCI8 in gpi cap_cmim w=30u l=30u
XCI9 in gpi cap_cmim w=30u l=30u
XCI10 in gpi cap_cmim w=30u l=30u
XCI11 in gpi cap_cmim w=30u l=30u
XCI12 in gpi cap_cmim w=30u l=30u
XCI13 in gpi cap_cmim w=30u l=30u
XCI14 in gpi cap_cmim w=30u l=30u
XCI15 in gpi cap_cmim w=30u l=30u
XCI16 in gpi cap_cmim w=30u l=30u
XCI17 in gpi cap_cmim w=30u l=30u
XCI18 in gpi cap_cmim w=30u l=30u
XCI19 in gpi cap_cmim w=30u l=30u
XCI20 in gpi cap_cmim w=30u l=30u
XCI21 in gpi cap_cmim w=30u l=30u
XCI22 in gpi cap_cmim w=30u l=30u
XCI23 in gpi cap_cmim w=30u l=30u
XCI24 in gpi cap_cmim w=30u l=30u
XCI25 in gpi cap_cmim w=30u l=30u
XCI26 in gpi cap_cmim w=30u l=30u
XCI27 in gpi cap_cmim w=30u l=30u
XCI28 in gpi cap_cmim w=30u l=30u
XCI29 in gpi cap_cmim w=30u l=30u
XCI30 in gpi cap_cmim w=30u l=30u
XCI31 in gpi cap_cmim w=30u l=30u
XCI32 in gpi cap_cmim w=30u l=30u
XCI33 in gpi cap_cmim w=30u l=30u
XCI34 in gpi cap_cmim w=30u l=30u
XCI35 in gpi cap_cmim w=30u l=30u
XCI36 in gpi cap_cmim w=30u l=30u
XCI37 in gpi cap_cmim w=30u l=30u
XCI38 in gpi cap_cmim w=30u l=30u
XCI39 in gpi cap_cmim w=30u l=30u
XCI40 in gpi cap_cmim w=30u l=30u
XCI41 in gpi cap_cmim w=30u l=30u
XCI42 in gpi cap_cmim w=30u l=30u
XCI43 in gpi cap_cmim w=30u l=30u
XCI44 in gpi cap_cmim w=30u l=30u
XCI45 in gpi cap_cmim w=30u l=30u

* gate feed from gr, 0.28 MOhm of rhigh
* The gate leaks 0.78 nA at fast and 70 C, which drops 0.16 mV across the feed at low rhigh.
* R C^2 is 1e-15 ohm F^2, against 3.5e-15 for the former 2.2 MOhm and 40 pF.
XRBI1 gr xrbi1 vss rhigh w=0.5u l=51u b=0
XRBI2 xrbi1 gpi vss rhigh w=0.5u l=51u b=0

* GATE SWITCH
* Transmission gate on settle, with half-size dummies on gpi that take back the channel charge of each half.
* 16 and 32 um for the 60 pF, where 4 and 8 um left gpi 8 mV behind gr at slow.
* Both devices are near threshold at slow, where gr sits 0.55 V below vdd. The PMOS well sits at gr, as with
* the well at vdd the switch stayed near threshold at slow.
XMSI gpi settle gr vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
XMSI2 gpi settleb gr gr sg13_lv_pmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=33.4u ps=50u
XMSD1 gpi settleb gpi vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u
XMSD2 gpi settle gpi gr sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u

* REF HALF
* the in half at a quarter, its drains at r, its PMOS gate the DC level of gpi
XMNR r ref vss vss sg13_lv_nmos w=52.5u l=0.8u ng=5 ad=8.93p as=10.71p pd=54.2u ps=65.0u
XMPR r gr vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 ad=17p as=18.7p pd=103.4u ps=112.2u

* DRAIN REGULATOR
* Holds r at the level of ref, which is the level of sum to a few mV, so both halves see equal drain voltages.
* Sensing sum itself latched at start-up, with sum high, r high and XMPI on hard. XMPR mirrors XMPG at 19 to 1,
* and the pair sets the current of XMPG. gr stays a diode node, which no amplifier output could reach at fast.
XMA1 ad r at vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=21.36u ps=42.72u   $ wide, so the tail keeps 0.2 V at slow
XMA2 bd ref at vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=21.36u ps=42.72u
XMAL1 ad ad vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMAL2 gr ad vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMAL3 bd bd vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ matches the drain of XMA2
XMPG gr gr vdd vdd sg13_lv_pmos w=5.2u l=0.5u ng=2 ad=0.88p as=0.88p pd=5.88u ps=5.88u   $ a 19th of XMPR, so the pair balances near r = ref
* 16 uA tail. With 8 uA, gr was still 2 mV from its final value at slow when settle fell, 0.4 us after the boost.
XMAT at vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.4u
* 4 pF sets the regulator's dominant pole at gr
XCGR gr vdd cap_cmim w=52u l=52u

* BOOST
* While boost is high gr also carries the 60 pF of gpi through the supply ramp. Tail and diode grow
* together by 8, and drains are switched, so the switch resistance does not move the copied currents.
* gr still moves by 1 to 5 mV when the boost ends, so gpi stays on gr until settle falls 0.5 us later.
XMAT2 atb vbp vdd vdd sg13_lv_pmos w=112u l=1u ng=14 ad=20.4p as=23.8p pd=124.1u ps=144.6u
XMATS at boostb atb vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=4.08p pd=17.36u ps=26.04u   $ wide, so the boosted tail keeps its headroom
XMPG2 grb gr vdd vdd sg13_lv_pmos w=36.4u l=0.5u ng=14 ad=5.72p as=6.63p pd=45.8u ps=52.5u
XMPGS gr boostb grb vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=4.08p pd=17.36u ps=26.04u

* LOCAL INVERTERS
XMIN boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINS settleb settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIPS settleb settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gm_aux
