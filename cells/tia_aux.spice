.subckt tia_aux sum out fb vdd vss vbp vbpc settle

* INVERTER
* No NMOS cascode, as one would sit in triode at the 0.29 to 0.42 V output level.
* Input NMOS at the main input density (3.5 uA/um at l=0.5u), so sum sits at the outn level.
XMN1 out sum vss vss sg13_lv_nmos w=112u l=0.5u ng=28 as=20.4p ad=19.04p ps=130.2u pd=121.5u
* PMOS sets 0.39 mA from vbp, 3.5 uA/um in the NMOS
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
* Bias resistance 2.2 MOhm, as in tia_main
XRB1 vbp xrb1 vss rhigh w=0.5u l=400u b=0
XRB2 xrb1 pg vss rhigh w=0.5u l=400u b=0
* settle switch, transmission gate
XMS pg settle vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Its well sits at vbp, as with the well at vdd the switch stayed near threshold at slow and left the gate 17 mV low.
XMS2 pg settleb vbp vbp sg13_lv_pmos w=16u l=0.13u ng=2 as=4.1p ad=2.72p ps=25.0u pd=16.7u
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

.ends tia_aux
