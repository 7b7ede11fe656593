.subckt tia_main in out fb vdd vss vbp vbpc settle

* INPUT PAIR
* No NMOS cascode, as one left both NMOS in triode at the 0.33 V output level of the fast corner.
* 54 um2 against flicker. l=0.6u for output resistance, and 9 um fingers keep in at its former level.
XMN1 out in vss vss sg13_lv_nmos w=90u l=0.6u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u
* vbp mirror at DC, second transconductor at AC
* short L halves the gate area and its leakage
XMP1 xp gp vdd vdd sg13_lv_pmos w=160u l=0.3u ng=16 as=33.4p ad=30.4p ps=189u pd=166u

* CASCODE
* wide for a low Vsg, which holds XMP1 60 mV clear of triode at slow
XMP2 out vbpc xp vdd sg13_lv_pmos w=320u l=0.3u ng=32 as=63.8p ad=60.8p ps=353u pd=332u

* PMOS GATE COUPLING
* 20 pF against 0.5 pF of gate keeps 97% of the PMOS gm
XCC1 in gp cap_cmim w=30u l=30u
XCC2 in gp cap_cmim w=30u l=30u
XCC3 in gp cap_cmim w=30u l=30u
XCC4 in gp cap_cmim w=30u l=30u
XCC5 in gp cap_cmim w=30u l=30u
XCC6 in gp cap_cmim w=30u l=30u
XCC7 in gp cap_cmim w=30u l=30u
XCC8 in gp cap_cmim w=30u l=30u
XCC9 in gp cap_cmim w=30u l=30u
XCC10 in gp cap_cmim w=30u l=30u
XCC11 in gp cap_cmim w=30u l=30u
XCC12 in gp cap_cmim w=30u l=30u
XCC13 in gp cap_cmim w=30u l=30u
XCC14 in gp cap_cmim w=30u l=30u
XCC15 in gp cap_cmim w=30u l=30u
* DC feed of 2.2 MOhm. The gate current of about 0.1 nA drops 0.2 mV across it, where 8.7 MOhm
* gave 0.9 mV and a 1% drift after settle. R C^2 is 8.8e-16 ohm F^2, and the .noise run shows the feed.
* The PMOS gate leaks about 0.1 nA, so a pseudo-resistor would let gp drift tens of mV over milliseconds. rhigh holds it within 1 mV.
XRB1 vbp xrb1 vss rhigh w=0.5u l=400u b=0
XRB2 xrb1 gp vss rhigh w=0.5u l=400u b=0
* SETTLE SWITCH
* Transmission gate, because an NMOS alone is near threshold when it passes vbp at low supply.
* About 1 kOhm at typ, 20 ns on 20 pF.
XMS1 gp settle vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Its well sits at vbp, as with the well at vdd the switch stayed near threshold at slow and left the gate 17 mV low.
XMS2 gp settleb vbp vbp sg13_lv_pmos w=16u l=0.13u ng=2 as=4.1p ad=2.72p ps=25.0u pd=16.7u
* Shorts in to out while settle is high. Without it the ramp of vbp drives about 20 uA into in
* through the coupling capacitors, the output rails low, and in recovers only through Rf.
XMS3 in settle out vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* local settle inverter
XMIN settleb settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP settleb settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT LOAD
* 19.6 kOhm of divider, in parallel with XMN1, Rf and the PMOS cascode, sets about 3.3 kOhm and a loaded gain near 29
* its Thevenin level of 0.28 vdd sits near the output level to keep its current small
XRL1 vdd out vss rppd w=1u l=273u b=0
XRL2 out vss vss rppd w=1u l=105u b=0
* The noise above the loop crossover grows with the gain over the output capacitance.
* Without this 1.5 pF the SNR at fast was 190, and it costs 10 to 14 degrees of phase margin.
XCL out vss cap_cmim w=31.8u l=31.8u

* FEEDBACK
* 30 kOhm
XRF fb in vss rppd w=1u l=116.2u b=0
* about 0.1 pF, zero near 53 MHz
XCF fb in cap_cmim w=8u l=8u

* WIRE LOADS
* estimated wire load
CW_in in vss 20f
* estimated wire load
CW_out out vss 10f
* estimated wire load
CW_gp gp vss 5f
.ends tia_main
