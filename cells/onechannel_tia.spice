.subckt onechannel_tia in outp outn vdd vss supply=0
* each loop closes here, so a stability testbench can break it at the core's ports
* gm_aux has its own supply ports, so the start-up testbench can measure its current
xcore in outp outn vdd vss outn outp sum sum boost boost settle settle fast fast vdd vss onechannel_core supply={supply}
.ends onechannel_tia

.subckt onechannel_core in outp outn vdd vss fbmain fbaux sum corr boostout boost settleout settle fastout fast vddgm vssgm supply=0

* NODESETS
* Newton from zero diverges on this circuit at some corners, so a plain op at a steady supply needs them.
* Give supply as the supply voltage to include them. The default of 0 leaves every other testbench as it was.
.if (supply > 0)
.include onechannel_tia.nodeset
.endif

* BIAS
xbias vdd vss vbp vbpc vbn boostout settleout fastout bias_cgm

* MAIN PATH
xmain in outn fbmain vdd vss vbn vbpc settle vbpm tia_main

* AUXILIARY PATH
xreplica ref vdd vss vbpm vbpc dc_replica
xgm in ref sum vddgm vssgm vbp boost settle gm_aux
* tia_aux's gate opens when the servo's fast mode ends, as pg follows sum while the servo acquires
xaux sum outp fbaux vdd vss vbn vbpc fast tia_aux

* OFFSET SERVO
xservo outp outn corr vdd vss vbn settle fast boost servo

* WIRE LOADS
* estimated wire load
CW_in in vss 30f
* estimated wire load
CW_sum sum vss 20f
* estimated wire load
CW_outp outp vss 15f
* estimated wire load
CW_outn outn vss 15f
.ends onechannel_core
