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
* Transmission gate on settle, about 0.5 kOhm at every corner, 30 ns with the 60 pF of gpi. The NMOS
* carries it at slow and the PMOS at fast, where gr sits 0.55 and 0.45 V below vdd. That resistance is also
* the zero of the regulator's loop while the 60 pF hangs on gr, and a PMOS of 64 um left 40 ohm at fast and
* a phase margin of 46 deg. The NMOS has l=0.2u, where its threshold at slow is about 0.1 V below that at
* l=0.13u. The PMOS well sits at gr, as with the well at vdd the switch stayed near threshold at slow.
* The dummies on gpi take back the channel charge. The NMOS one is a third of the switch, not half, since
* the stiff gr draws more than half of the charge. Half size stepped gpi by 0.03 to 0.08 mV at release.
XMSI gpi settle gr vss sg13_lv_nmos w=24u l=0.2u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
XMSI2 gpi settleb gr gr sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSD1 gpi settleb gpi vss sg13_lv_nmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMSD2 gpi settle gpi gr sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* REF HALF
* the in half at a quarter, its drains at r, its PMOS gate the DC level of gpi
XMNR r ref vss vss sg13_lv_nmos w=52.5u l=0.8u ng=5 ad=8.93p as=10.71p pd=54.2u ps=65.0u
XMPR r gr vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 ad=17p as=18.7p pd=103.4u ps=112.2u

* DRAIN REGULATOR
* Holds r at the level of ref, which is the level of sum to a few mV, so both halves see equal drain voltages.
* Sensing sum itself latched at start-up, with sum high, r high and XMPI on hard.
* gr is the precharge source of gpi, so it must stay stiff with the 60 pF of gpi on it and with under 1 pF
* once the switch opens. The dominant pole sits at r, and XMPG at about 45 uA keeps gr a low-impedance node:
* 0.16 to 0.21 kOhm at 2 MHz, a phase margin of 64 deg or more in both states.
* The tail and the diode run without the former boost, since gr slews with gpi on it through the ramp.
* The boost port is left open.
XMA1 ad r at vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=21.36u ps=42.72u   $ wide, so the tail keeps 0.2 V at slow
XMA2 bd ref at vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=21.36u ps=42.72u
XMAT at vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.4u
* mirror at 6 to 1 into gr, l=1u since at l=0.5u the copy moved with gr and r stood 29 mV from sum at fast
XMAL1 ad ad vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
XMAL3 bd bd vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u   $ matches the drain of XMA2
XMAL2 gr ad vss vss sg13_lv_nmos w=12u l=1u ng=12 ad=2.04p as=2.38p pd=16.08u ps=18.76u
XMPG gr gr vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u   $ 3 to 10 of XMPR, so the pair balances near r = ref
XCR r vss cap_cmim w=72u l=72u   $ 7.7 pF, the dominant pole

* LOCAL INVERTER
XMINS settleb settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIPS settleb settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gm_aux
