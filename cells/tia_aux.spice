.subckt tia_aux sum out fb vdd vss vbn vbpc settle

* INVERTER
* No NMOS cascode, as one would sit in triode at the 0.29 to 0.42 V output level.
* Input NMOS at the main input density (3.5 uA/um at l=0.5u), so sum sits at the outn level.
XMN1 out sum vss vss sg13_lv_nmos w=112u l=0.5u ng=28 as=20.4p ad=19.04p ps=130.2u pd=121.5u
* PMOS copies its local diode at 16 to 1, 0.37 mA and 3.3 uA/um in the NMOS
XMP1 pc pg vdd vdd sg13_lv_pmos w=232u l=0.5u ng=32 as=41.91p ad=39.44p ps=258.1u pd=242.9u
XMP2 out vbpc pc vdd sg13_lv_pmos w=232u l=0.3u ng=32 as=41.91p ad=39.44p ps=258.1u pd=242.9u

* PMOS GATE COUPLING
* 20.3 pF coupling
XCC1 sum pg cap_cmim w=30u l=30u
XCC2 sum pg cap_cmim w=30u l=30u
XCC3 sum pg cap_cmim w=30u l=30u
XCC4 sum pg cap_cmim w=30u l=30u
XCC5 sum pg cap_cmim w=30u l=30u
XCC6 sum pg cap_cmim w=30u l=30u
XCC7 sum pg cap_cmim w=30u l=30u
XCC8 sum pg cap_cmim w=30u l=30u
XCC9 sum pg cap_cmim w=30u l=30u
XCC10 sum pg cap_cmim w=30u l=30u
XCC11 sum pg cap_cmim w=30u l=30u
XCC12 sum pg cap_cmim w=30u l=30u
XCC13 sum pg cap_cmim w=30u l=30u
XCC14 sum pg cap_cmim w=30u l=30u
XCC15 sum pg cap_cmim w=30u l=30u
* DC feed from the local diode, 0.26 MOhm. The gate leaks 0.78 nA at fast and 70 C, which drops
* 0.15 mV across the feed at low rhigh. R C^2 is 1e-16 ohm F^2, as noise at pg barely reaches out.
XRB1 vbpm xrb1 vss rhigh w=0.5u l=47u b=0
XRB2 xrb1 pg vss rhigh w=0.5u l=47u b=0

* LOCAL BIAS DIODE
* Two fingers of XMP1 and of XMP2, so XMP1 copies the diode at 16 to 1 with equal drain voltages.
* Its 1/gm of 3.6 kOhm is the regulator's resistive load, as in tia_main.
XMPD xd vbpm vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2 as=2.9p ad=2.5p ps=17.5u pd=15.5u
XMPDC vbpm vbpc xd vdd sg13_lv_pmos w=14.5u l=0.3u ng=2 as=2.9p ad=2.5p ps=17.5u pd=15.5u

* REGULATED DIODE
* As in tia_main, vbpm is the Vsg of the sense copy at its sink current, under 150 ohm at 2 MHz.
* gate stopper of the sense copy, where the block testbench breaks the loop
XRS vbpm sg vss rppd w=1u l=2u b=0
XMPS xs sg vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2 as=2.9p ad=2.5p ps=17.5u pd=15.5u
XMPSC sn vbpc xs vdd sg13_lv_pmos w=14.5u l=0.3u ng=2 as=2.9p ad=2.5p ps=17.5u pd=15.5u
* sink on vbn, 2.1 times the bias core's reference diode, for 370 uA in XMP1 at typ
XMNS sn vbn vss vss sg13_lv_nmos w=4.2u l=1u ng=2 as=1.07p ad=0.71p ps=6.9u pd=4.88u
* dominant pole, 0.53 pF for 55 to 60 MHz of crossover with the switch open
XCC sn vss cap_cmim w=19u l=19u
* common source at the density of the sense copy, so sn and the sink's drain sit near vbpm
XMPA mg sn vdd vdd sg13_lv_pmos w=7u l=0.5u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u
* mirror of 2
XMNA mg mg vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMNH vbpm mg vss vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u

* SETTLE SWITCH
* Transmission gate with half-size dummies on pg, which take back the channel charge of each half.
* The PMOS well sits at vbpm, as with the well at vdd the PMOS is near threshold at slow.
* 24 and 48 um, 0.66 kOhm at slow and 50 ohm at fast. The 0.5 kOhm in series holds the zero of the
* loaded regulator below its crossover at typ and fast, where 12 and 24 um alone left 49 degrees at fast.
XRSW vbpm ps vss rppd w=1u l=1.6u b=0
XMS pg settle ps vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.1p ad=4.08p ps=33.4u pd=26.72u
XMS2 pg settleb ps vbpm sg13_lv_pmos w=48u l=0.13u ng=8 as=10.2p ad=8.16p ps=63.4u pd=50.72u
XMSD1 pg settleb pg vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
XMSD2 pg settle pg vbpm sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
* local settle inverter
XMIN settleb settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP settleb settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FEEDBACK
* Rf2 2.6 kOhm at l=19.7u, 130 ohm per um of l
* Scale Cf2 inversely when Rf2 is resized, to keep the 8.6 ns pole.
XRF sum fb vss rppd w=2u l=19.7u b=0
* Cf2 3.3 pF
XCF1 sum fb cap_cmim w=28.4u l=28.4u
XCF2 sum fb cap_cmim w=28.4u l=28.4u
XCF3 sum fb cap_cmim w=26.6u l=26.6u

* WIRES
* estimated wire load
CW_sum sum vss 5f
* estimated wire load
CW_out out vss 5f
* estimated wire load
CW_pg pg vss 3f
* estimated wire load
CW_pc pc vss 3f
* estimated wire load
CW_vbpm vbpm vss 3f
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

.ends tia_aux
