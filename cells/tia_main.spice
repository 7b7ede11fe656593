.subckt tia_main in out fb vdd vss vbn vbpc settle vbpm

* INPUT PAIR
* No NMOS cascode, as one left both NMOS in triode at the 0.33 V output level of the fast corner.
* 54 um2 against flicker. l=0.6u for output resistance, and 9 um fingers keep in at its former level.
XMN1 out in vss vss sg13_lv_nmos w=90u l=0.6u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u
* mirror of the local diode at DC, second transconductor at AC
* short L halves the gate area and its leakage
XMP1 xp gp vdd vdd sg13_lv_pmos w=160u l=0.3u ng=16 as=33.4p ad=30.4p ps=189u pd=166u

* CASCODE
* wide for a low Vsg, which holds XMP1 60 mV clear of triode at slow
XMP2 out vbpc xp vdd sg13_lv_pmos w=320u l=0.3u ng=32 as=63.8p ad=60.8p ps=353u pd=332u

* PMOS GATE COUPLING
* 40 pF against 0.9 pF of gate and bottom plate keeps 98% of the PMOS gm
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
XCC16 in gp cap_cmim w=30u l=30u
XCC17 in gp cap_cmim w=30u l=30u
XCC18 in gp cap_cmim w=30u l=30u
XCC19 in gp cap_cmim w=30u l=30u
XCC20 in gp cap_cmim w=30u l=30u
XCC21 in gp cap_cmim w=30u l=30u
XCC22 in gp cap_cmim w=30u l=30u
XCC23 in gp cap_cmim w=30u l=30u
XCC24 in gp cap_cmim w=30u l=30u
XCC25 in gp cap_cmim w=30u l=30u
XCC26 in gp cap_cmim w=30u l=30u
XCC27 in gp cap_cmim w=30u l=30u
XCC28 in gp cap_cmim w=30u l=30u
XCC29 in gp cap_cmim w=30u l=30u
XCC30 in gp cap_cmim w=30u l=30u
* DC feed from the local diode, 0.44 MOhm. The gate leaks 0.45 nA at fast and 70 C, which drops
* 0.15 mV across the feed at low rhigh. R C^2 is 7e-16 ohm F^2, near the 8.8e-16 of the former 2.2 MOhm and 20 pF.
* The PMOS gate leaks too much for a pseudo-resistor, which would let gp drift tens of mV over milliseconds.
XRB1 vbpm xrb1 vss rhigh w=0.5u l=80u b=0
XRB2 xrb1 gp vss rhigh w=0.5u l=80u b=0

* LOCAL BIAS DIODE
* Two fingers of XMP1 and four of XMP2, so XMP1 copies the diode at 8 to 1 with equal drain voltages.
* It precharges gp while settle is high and feeds it afterwards, and sets the PMOS gate of dc_replica.
* Its 1/gm of 1.9 kOhm is the regulator's resistive load, which keeps the output pole above 100 MHz once the switch opens.
XMPD xd vbpm vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=4.2p ad=3.8p ps=23.6u pd=20.8u
XMPDC vbpm vbpc xd vdd sg13_lv_pmos w=40u l=0.3u ng=4 as=8.0p ad=7.6p ps=44.1u pd=41.5u

* REGULATED DIODE
* A sense copy of the diode drains into a sink from vbn, and the loop returns its error as the diode's current.
* vbpm is then the Vsg of the sense copy at its sink current, whatever the offset of the gain stage, while
* its output impedance falls from the diode's 1.9 kOhm to under 80 ohm at 2 MHz, so gp follows in within 0.1 us.
* The diode's own sink is gone, as the mirror carries its whole current and needs no standing sink.
* gate stopper of the sense copy, where the block testbench breaks the loop
XRS vbpm sg vss rppd w=1u l=2u b=0
XMPS xs sg vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=4.2p ad=3.8p ps=23.6u pd=20.8u
XMPSC sn vbpc xs vdd sg13_lv_pmos w=40u l=0.3u ng=4 as=8.0p ad=7.6p ps=44.1u pd=41.5u
* sink on vbn, 3.85 times the bias core's reference diode, for 340 uA in XMP1 at typ
XMNS sn vbn vss vss sg13_lv_nmos w=7.7u l=1u ng=4 as=1.64p ad=1.31p ps=10.4u pd=8.4u
* dominant pole, 1 pF for 65 to 70 MHz of crossover with the switch open
XCC sn vss cap_cmim w=26u l=26u
* common source at the density of the sense copy, so sn and the sink's drain sit near vbpm
XMPA mg sn vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
* mirror of 2
XMNA mg mg vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMNH vbpm mg vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* SETTLE SWITCH
* Transmission gate with half-size dummies on gp, which take back the channel charge of each half.
* The PMOS well sits at vbpm, as with the well at vdd the PMOS is near threshold at slow.
* 24 and 48 um, 0.63 kOhm at slow and 50 ohm at fast. The 0.2 kOhm in series holds the zero of the
* loaded regulator below its crossover at fast, where 16 and 32 um alone left 61 degrees of phase margin.
XRSW vbpm ps vss rppd w=1u l=0.5u b=0
XMS1 gp settle ps vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u
XMS2 gp settleb ps vbpm sg13_lv_pmos w=48u l=0.13u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
XMSD1 gp settleb gp vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMSD2 gp settle gp vbpm sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
* Shorts in to out while settle is high. Without it the ramp of vbpm drives about 20 uA into in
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
* estimated wire load, dc_replica included
CW_vbpm vbpm vss 10f
* estimated wire load
CW_sg sg vss 2f
* estimated wire load
CW_xs xs vss 2f
* estimated wire load
CW_sn sn vss 3f
* estimated wire load
CW_mg mg vss 2f
* estimated wire load
CW_ps ps vss 3f
.ends tia_main
