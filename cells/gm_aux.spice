.subckt gm_aux in ref sum vdd vss vbp settle

* IN HALF
* inverter on in, drains at sum
XMNI sum in vss vss sg13_lv_nmos w=210u l=0.8u ng=20 ad=35.7p as=39.27p pd=216.8u ps=238.5u   $ 168 um2 against flicker
XMPI sum gpi vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40 ad=68p as=71.4p pd=413.6u ps=435.2u

* PMOS gate coupling, 40 pF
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

* gate feed from gr, 2.2 MOhm of rhigh
* R C^2 of 3.5e-15 ohm F^2 keeps the feed noise below the servo crossover.
XRBI1 gr xrbi1 vss rhigh w=0.5u l=400u b=0
XRBI2 xrbi1 gpi vss rhigh w=0.5u l=400u b=0

* gate switch, transmission gate, held closed for a while after settle falls
* Both devices are near threshold at slow, where gr sits 0.55 V below vdd, so they are wide. A 2 and 4 um
* pair left gpi 20 mV from gr at slow while closed. The PMOS well sits at gr, as with
* the well at vdd the switch stayed near threshold at slow.
XMSI gpi hold gr vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMSI2 gpi holdb gr gr sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.4p as=6.8p pd=21.36u ps=42.72u

* REF HALF
* the in half at a quarter, its drains at r, its PMOS gate the DC level of gpi
XMNR r ref vss vss sg13_lv_nmos w=52.5u l=0.8u ng=5 ad=8.93p as=10.71p pd=54.2u ps=65.0u
XMPR r gr vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 ad=17p as=18.7p pd=103.4u ps=112.2u

* DRAIN REGULATOR
* Holds r at the level of ref, which is the level of sum to a few mV, so both halves see equal drain voltages.
* Sensing sum itself latched at start-up, with sum high, r high and XMPI on hard. XMPR mirrors XMPG at 38 to 1,
* and the pair sets the current of XMPG. gr stays a diode node, which no amplifier output could reach at fast.
XMA1 ad r at vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=21.36u ps=42.72u   $ wide, so the tail keeps 0.2 V at slow
XMA2 bd ref at vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=21.36u ps=42.72u
XMAL1 ad ad vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMAL2 gr ad vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMAL3 bd bd vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ matches the drain of XMA2
XMPG gr gr vdd vdd sg13_lv_pmos w=2.6u l=0.5u ng=1 ad=0.88p as=0.88p pd=5.88u ps=5.88u   $ a 38th of XMPR, so the pair balances near r = ref
* 8 uA tail
XMAT at vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 4 pF sets the regulator's dominant pole at gr
XCGR gr vdd cap_cmim w=52u l=52u

* SETTLE BOOST
* While settle is high gr also carries the 40 pF of gpi. Tail and diode grow together by 16, and
* drains are switched, so the switch resistance does not move the copied currents. gr still moves
* by 1 to 5 mV when the boost ends, so gpi stays on gr until the regulator has settled without it.
XMAT2 atb vbp vdd vdd sg13_lv_pmos w=120u l=1u ng=15 ad=20.4p as=23.8p pd=124.1u ps=144.6u
XMATS at settleb atb vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=4.08p pd=17.36u ps=26.04u   $ wide, so the boosted tail keeps its headroom
XMPG2 grb gr vdd vdd sg13_lv_pmos w=39u l=0.5u ng=15 ad=5.72p as=6.63p pd=45.8u ps=52.5u
XMPGS gr settleb grb vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=4.08p pd=17.36u ps=26.04u

* local settle inverter
XMIN settleb settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP settleb settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE HOLD
* hold falls some 0.6 to 0.8 us after settle, once gr has moved from its boosted level to its own.
* The weak pull-up charging the MOS capacitor sets the delay.
XMIND holdb settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIPD holdb settle vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ weak, sets the delay
XMCD vss holdb vss vss sg13_lv_nmos w=20u l=10u ng=2 as=5.1p ad=3.4p ps=31.0u pd=20.7u   $ about 2 pF of gate
XMINH hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIPH hold holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gm_aux
