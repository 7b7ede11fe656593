.subckt bias_cgm vdd vss vbp vbpc vbn boost settle fast

* CONSTANT-GM CORE
XMN1 ncore ncore vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 pcore ncore degen vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u   $ K = 4
XRC degen vss vss rppd w=1u l=39.5u b=0   $ 10.3 kOhm sets 10 uA a branch at typ
XMP3 pcore pcore vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP4 ncore pcore vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* START-UP
XMPS1 kick vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ weak pull-up, under 1 uA
XMNS1 kick ncore vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNS2 pcore kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VBN REFERENCE DIODE
* XMP5 and XMN5 copy XMP4 and XMN1 at equal drain voltages, so the diode carries the core current.
XMP5 vbn pcore vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMN5 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ reference diode

* VBP REFERENCE DIODE
* The feeder repeats the XMN2 branch with its own resistor, so XMP6 carries the XMP3 current.
XMN6 vbp ncore degenp vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XRP degenp vss vss rppd w=1u l=39.5u b=0
XMP6 vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u   $ reference diode

* PMOS CASCODE GATE
XMN8 vbpc ncore vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPC pcasc vbpc vss rppd w=0.5u l=48u b=0   $ 25 kOhm, 0.25 V below the reference Vsg
XMP8 pcasc pcasc vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* CASCODE GATE DECOUPLING
* Without it the reference noise on the cascode line reached outn above the main loop bandwidth.
* 5.5 pF on about 30 kOhm, a 1 MHz pole and a time constant of 0.17 us. 11 pF left vbpc 9 mV off
* when settle fell at slow, and the main input 3.7 mV off with it. Each line is decoupled to the rail
* opposite its diode, which then charges it hard during the ramp.
XCPC1 vbpc vss cap_cmim w=30u l=30u
XCPC2 vbpc vss cap_cmim w=30u l=30u
XCPC3 vbpc vss cap_cmim w=30u l=30u
XCPC4 vbpc vss cap_cmim w=30u l=30u

* SUPPLY DETECTOR
* XMD2 outruns XMNL2, a copy of the XMD1 current, once the share of vdd across the XRDT segments reaches
* the Vsg of XMD1. The trip is a resistor ratio times a Vsg, and XRD1 sets the reference current from
* the supply alone, so the trip does not depend on the core. Below the trip XMNL2 holds detect low.
XRDT1 vdd dt1 vss rhigh w=0.5u l=100u b=0   $ ten equal segments set the ratio, 0.4 uA
XRDT2 dt1 dt2 vss rhigh w=0.5u l=100u b=0
XRDT3 dt2 dt3 vss rhigh w=0.5u l=100u b=0
XRDT4 dt3 dt4 vss rhigh w=0.5u l=100u b=0
XRDT5 dt4 dt5 vss rhigh w=0.5u l=100u b=0
XRDT6 dt5 tap vss rhigh w=0.5u l=100u b=0
XRDB1 tap db1 vss rhigh w=0.5u l=100u b=0
XRDB2 db1 db2 vss rhigh w=0.5u l=100u b=0
XRDB3 db2 db3 vss rhigh w=0.5u l=100u b=0
XRDB4 db3 vss vss rhigh w=0.5u l=100u b=0
XCDB tap vss cap_cmim w=9u l=9u   $ 0.12 pF against the XMD2 gate, so the divider keeps its ratio on the ramp
XMNHY db3 armed vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ hysteresis, shorts XRDB4 once tripped
XMD1 dref dref vdd vdd sg13_lv_pmos w=5u l=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ 25 um^2 for matching
XMD2 detect tap vdd vdd sg13_lv_pmos w=5u l=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ 25 um^2 for matching
XRD1 dref nref vss rhigh w=0.5u l=100u b=0
XMNL1 nref nref vss vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ 25 um^2 for matching
XMNL2 detect nref vss vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ 25 um^2 for matching
XMNQ1 early detect vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ long, slow input
XMPQ1 early detect vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNQ2 armed early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPQ2 armed early vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BROWN-OUT RE-ARM
* held keeps the last supply on a capacitor behind a PMOS diode whose well is held itself, so
* neither the diode nor its junction returns the charge when vdd falls. XMBP, XMBN1 and XMBN2 are
* an inverter on vdd powered from held, so brown rises to held once vdd has fallen well below it.
* XMRA then pulls detect low with held as its gate drive and no bias current, and the detector
* restarts from below its trip when the supply returns. A later gate may drive brown as well.
XMHD held held vdd held sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ diode in its own well
XCHB held vss cap_cmim w=13u l=13u   $ 0.25 pF, keeps held within 0.1 V through the dip
XMBP brown vdd held held sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN1 brown vdd bstack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ stacked short devices leak least at vdd of 0.3 V
XMBN2 bstack vdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRA detect brown vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ re-arm

* SETTLE TIMER
* An RC from armed, read against dt3, which is 2/3 of vdd once armed, so the delay is RC ln 3
* at every supply and process. Each restart pulse clears it while settle is high. Once settle has
* fallen only early clears it, so a supply step in operation never restarts the sequence and a
* brown-out below the trip does.
XRM1 armed rm1 vss rppd w=0.5u l=138u b=0   $ 355 kOhm in all
XRM2 rm1 rm2 vss rppd w=0.5u l=138u b=0
XRM3 rm2 rm3 vss rppd w=0.5u l=138u b=0
XRM4 rm3 rm4 vss rppd w=0.5u l=138u b=0
XRM5 rm4 timer vss rppd w=0.5u l=138u b=0
XCT timer vss cap_cmim w=25.3u l=25.3u   $ 1.0 pF, 0.4 us to dt3
XMNR timer early vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears the cap when the detector falls back
XMNT1 timer rise trs vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ restart on a rising supply
XMNT2 trs settle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ only while settle is high

* TIMER COMPARATOR
* qm stays high while timer is below dt3.
XMTA qm timer ttail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTB tb dt3 ttail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTT ttail qbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 1 uA
XMTPB tb tb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTPA qm tb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* COMPARATOR BIAS
XMPD qbias pcore vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 1 uA from the core
XMNB qbias qbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RISE DETECTOR
* XCS couples the supply onto sense, and XMI1 with XCF integrates its rise onto integ, by up to
* their ratio of 20. zero shorts integ to sense, which sets both to the Vgs of XMI1 at its load and
* clears the offset. XMI2 is 1.05 times XMI1 on an equal load and drains at a higher Vds, so rising
* goes high once integ has fallen 10 to 18 mV, a rise of about 1 mV on vdd since the last restart.
* The ratio is kept low because the bias core still settles after the ramp, and a load drift of
* about 2% on XMI1 reads as a rise. XMZ's charge on sense is uncancelled, since a dummy there
* left the plain operating point without a solution.
* XMI1 runs in weak inversion, so sense sits near 0.25 V, where XMZ still closes on a 0.7 V supply.
XCS vdd sense cap_cmim w=18u l=18u   $ 0.5 pF, small against the 4 uA of XMI1 on a fast ramp
XCF integ sense cap_cmim w=4u l=4u   $ 25 fF
XMI1 integ sense vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XML1 load1 pload vdd vdd sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u   $ 4 uA, for a fast reset
XMLC1 integ vss load1 vdd sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u   $ cascode, for gain
* Both cascodes take vss. On vbpc, the settling of its 5.5 pF after a ramp read as a rise and
* restarted the timer late.
XMZ integ zero sense vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMZE integ early sense vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ held below the trip
XMI2 rising integ vss vss sg13_lv_nmos w=8.4u l=2u ng=1 ad=2.86p as=2.86p pd=18.48u ps=18.48u   $ small gate, so a reset error shows within 0.2 us
XML2 load2 pload vdd vdd sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u   $ 4 uA
XMLC2 rising vss load2 vdd sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* LOAD BIAS
* XMN9 and XMP9 repeat XMN1 and XMP3, so pload sits at pcore and the loads keep their 4 uA. The load
* gates then hang on a diode of their own. On pcore, a simulation step across a restart edge coupled
* the swing of load1 and load2 into the core, and through vbn and vbp into every block.
XMN9 pload ncore vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ copy of XMN1, 10 uA at typ
XMP9 pload pload vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u   $ copy of XMP3

* RESTART PULSE
* A one-shot of 100 to 200 ns from an rppd and MIM RC, so each restart clears the timer and
* settles sense at every corner. hold charges within a few ns, before zero closes and clears rising.
XMRN1 nrising rising vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ strong pull-down
XMRP1 nrising rising vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ trips at 0.47 to 0.57 V over the corners
XMHP hold nrising vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCH hold vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF
XRH1 hold rh1 vss rppd w=0.5u l=131u b=0   $ 340 kOhm in all
XRH2 rh1 rh2 vss rppd w=0.5u l=131u b=0
XRH3 rh2 rh3 vss rppd w=0.5u l=131u b=0
XRH4 rh3 rh4 vss rppd w=0.5u l=131u b=0
XRH5 rh4 vss vss rppd w=0.5u l=131u b=0
XMRN2 nrise hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRP2 nrise hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN3 rise nrise vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRP3 rise nrise vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN1 nzero rise vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP1 nzero rise vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN2 zero nzero vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP2 zero nzero vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SETTLE LOGIC
XMNA1 nd qbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 1 uA sink, since qm falls only to the tail of its pair
XMPA1 nd qm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI1 delay1 nd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPI1 delay1 nd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI2 delay2 delay1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPI2 delay2 delay1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI3 boost delay2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ drives a few pF of switch gates
XMPI3 boost delay2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* SEQUENCE DELAYS
* settle falls 0.31 to 0.51 us after boost and fast 0.21 to 0.35 us after settle. Each delay is a
* weak pull-up charging a MOS capacitor, read by three inverters. Both are shortest where the RC
* timer is longest, which keeps the whole sequence inside 1.5 us of the end of a 1 us ramp.
XMND1 boostd boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD1 boostd boost vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak, sets the delay
XMCD1 vss boostd vss vss sg13_lv_nmos w=13u l=10u ng=2 ad=2.21p as=4.42p pd=15.68u ps=27.36u   $ about 1.3 pF of gate
XMNE1 sd1 boostd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPE1 sd1 boostd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNE2 sd2 sd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPE2 sd2 sd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNE3 settle sd2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ drives a few pF of switch gates
XMPE3 settle sd2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMND2 settled settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD2 settled settle vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak, sets the delay
XMCD2 vss settled vss vss sg13_lv_nmos w=9u l=10u ng=2 ad=1.53p as=3.06p pd=11.68u ps=22.36u   $ about 0.9 pF of gate, a hold of 0.21 to 0.35 us so that sum is final before tia_aux's gate opens
XMNF1 fd1 settled vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPF1 fd1 settled vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNF2 fd2 fd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPF2 fd2 fd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNF3 fast fd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPF3 fast fd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* EDGE LOADS
* The inverter outputs of the restart one-shot and of the sequence delays carry only a few fF of device
* capacitance, so an edge moved less charge than the 10 fC tolerance of the step control. Steps of up to
* 0.1 us then crossed a whole edge, Newton drove the chain and the lines it feeds to tens of volts, and
* the MOS model returned NaN, which stopped the run. With 50 fF each edge moves 30 to 65 fC and the step
* shortens on it. rising and nrising take none, as load there lengthens the restart period.
XCE1 nrise vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE2 rise vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE3 nzero vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE4 zero vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE5 nd vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE6 delay1 vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE7 delay2 vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE8 sd1 vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE9 sd2 vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE10 fd1 vss cap_cmim w=5.8u l=5.8u   $ 50 fF
XCE11 fd2 vss cap_cmim w=5.8u l=5.8u   $ 50 fF

* WIRE LOADS
CW_ncore ncore vss 3f   $ estimated wire load
CW_pcore pcore vss 3f   $ estimated wire load
CW_pload pload vss 3f   $ estimated wire load
CW_vbp vbp vss 5f   $ estimated wire load
CW_vbn vbn vss 5f   $ estimated wire load
CW_vbpc vbpc vss 3f   $ estimated wire load
CW_nrising nrising vss 2f   $ estimated wire load, also keeps the step above the minimum
CW_boost boost vss 3f   $ estimated wire load
CW_fast fast vss 3f   $ estimated wire load
CW_settle settle vss 5f   $ estimated wire load
CW_held held vss 2f   $ estimated wire load
CW_brown brown vss 2f   $ estimated wire load
CW_bstack bstack vss 1f   $ estimated wire load

.ends bias_cgm
