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

* VBP ASSIST DURING START-UP
* While settle is high vbp carries about 120 pF of switched gate capacitors. C/gm of XMP6 alone is near 1 us, a 4x copy still gave 170 ns, and a 16x copy left vbp 2 mV low when settle fell.
* A 32x copy of the vbp branch runs on its own node and is tied to vbp for as long as settle is high.
* Being a copy, it carries no current across the link, so releasing it leaves vbp where it was.
* It must hold until the block switches open, because the coupling capacitors on the switched gates
* draw several uA from vbp while in and sum still move, which pulled vbp 70 mV low.
XMPH helper helper vdd vdd sg13_lv_pmos w=320u l=1u ng=32 ad=54.4p as=56.1p pd=330.8u ps=352.4u
XMNH helper helpgate degenh vss sg13_lv_nmos w=256u l=1u ng=128 ad=43.5p as=43.9p pd=299.5u ps=302.2u
XRH degenh vss vss rppd w=32u l=39.5u b=0   $ a 32nd of XRP, equal squares and contacts
XMNL vbp link helper vss sg13_lv_nmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u   $ wide link, both gates weak at slow
XMPL vbp linkb helper vdd sg13_lv_pmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u
XMNG ncore link helpgate vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ opens before XMNGD closes
XMNGD helpgate linkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PMOS CASCODE GATE
XMN8 vbpc ncore vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPC pcasc vbpc vss rppd w=0.5u l=48u b=0   $ 25 kOhm, 0.25 V below the reference Vsg
XMP8 pcasc pcasc vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* CASCODE GATE DECOUPLING
* Without it the reference noise on the cascode line reached outn above the main loop bandwidth.
* 11 pF on about 30 kOhm, a 500 kHz pole and a time constant of 0.33 us, inside the settle interval. Each line is decoupled to the rail
* opposite its diode, which then charges it hard during the ramp.
XCPC1 vbpc vss cap_cmim w=30u l=30u
XCPC2 vbpc vss cap_cmim w=30u l=30u
XCPC3 vbpc vss cap_cmim w=30u l=30u
XCPC4 vbpc vss cap_cmim w=30u l=30u
XCPC5 vbpc vss cap_cmim w=30u l=30u
XCPC6 vbpc vss cap_cmim w=30u l=30u
XCPC7 vbpc vss cap_cmim w=30u l=30u
XCPC8 vbpc vss cap_cmim w=30u l=30u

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

* SETTLE TIMER
* An RC from armed, compared by XMQM with vdd less a Vsg. The delay grows as Vsg/vdd falls, which
* offsets the earlier trip of a fast part at high supply.
XRM1 armed rm1 vss rppd w=0.5u l=138u b=0   $ 355 kOhm in all, 1.26 us with XCT
XRM2 rm1 rm2 vss rppd w=0.5u l=138u b=0
XRM3 rm2 rm3 vss rppd w=0.5u l=138u b=0
XRM4 rm3 rm4 vss rppd w=0.5u l=138u b=0
XRM5 rm4 timer vss rppd w=0.5u l=138u b=0
XMNR timer early vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears the cap when the detector falls back
XCT timer vss cap_cmim w=48.6u l=48.6u   $ 3.6 pF, so settle falls once the bias lines and the fast servo have settled
XMQM qm timer vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ long, slow input
XMNQM qm qbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* COMPARATOR BIAS
XMPD qbias pcore vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 1 uA from the core
XMNB qbias qbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ long, sinks that track each other

* CORE CONDUCTS
XMPC con pcore vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 1 uA from the core
XRCO1 con rco1 vss rhigh w=0.5u l=170u b=0   $ 1.5 MOhm, con near vdd at full core current
XRCO2 rco1 rco2 vss rhigh w=0.5u l=170u b=0
XRCO3 rco2 vss vss rhigh w=0.5u l=170u b=0
XMNC1 coff con vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPC1 coff con vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNC2 coreon coff vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPC2 coreon coff vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TIMEOUT
* A slower RC, started once the core conducts, ends settle whatever the detector does.
* On a supply ramp slower than about 5 us it can end settle before the detector trips.
XRO1 coreon ro1 vss rppd w=0.5u l=259u b=0   $ 1.33 MOhm in all, 5.3 us with XCO
XRO2 ro1 ro2 vss rppd w=0.5u l=259u b=0
XRO3 ro2 ro3 vss rppd w=0.5u l=259u b=0
XRO4 ro3 ro4 vss rppd w=0.5u l=259u b=0
XRO5 ro4 ro5 vss rppd w=0.5u l=259u b=0
XRO6 ro5 ro6 vss rppd w=0.5u l=259u b=0
XRO7 ro6 ro7 vss rppd w=0.5u l=259u b=0
XRO8 ro7 ro8 vss rppd w=0.5u l=259u b=0
XRO9 ro8 ro9 vss rppd w=0.5u l=259u b=0
XRO10 ro9 tout vss rppd w=0.5u l=259u b=0
XCO tout vss cap_cmim w=51.6u l=51.6u   $ 4 pF, later than the longest timer path
XMNQT qt tout vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ long, slow input
XMPQT qt tout vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SETTLE LOGIC
* boost stays high while both qm and qt are high.
XMNA1 nd qm na vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ long, limits crowbar current
XMNA2 na qt vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPA1 nd qm vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPA2 nd qt vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNI1 delay1 nd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPI1 delay1 nd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI2 delay2 delay1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPI2 delay2 delay1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI3 boost delay2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ drives a few pF of switch gates
XMPI3 boost delay2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* SEQUENCE DELAYS
* settle falls about 0.5 us after boost and fast about 0.3 us after settle. Each delay is a weak
* pull-up charging a MOS capacitor, read by three inverters.
XMND1 boostd boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD1 boostd boost vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak, sets the delay
XMCD1 vss boostd vss vss sg13_lv_nmos w=14u l=10u ng=2 ad=2.38p as=4.76p pd=16.68u ps=29.36u   $ about 1.4 pF of gate
XMNE1 sd1 boostd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPE1 sd1 boostd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNE2 sd2 sd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPE2 sd2 sd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNE3 settle sd2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ drives a few pF of switch gates
XMPE3 settle sd2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMND2 settled settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD2 settled settle vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak, sets the delay
XMCD2 vss settled vss vss sg13_lv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ about 0.8 pF of gate
XMNF1 fd1 settled vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPF1 fd1 settled vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNF2 fd2 fd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPF2 fd2 fd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNF3 fast fd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPF3 fast fd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* HELPER LINK HOLD
* The link opens about 0.1 us after settle falls. Opening it with the gate switches dipped vbp by
* 10 mV at slow just as the gates were released, and left them 1.5 to 2.3 mV low.
XMNLD linkb settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPLD linkb settle vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak, sets the delay
XMCL vss linkb vss vss sg13_lv_nmos w=4u l=5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ about 0.2 pF of gate
XMNLI link linkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPLI link linkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE LOADS
CW_ncore ncore vss 3f   $ estimated wire load
CW_pcore pcore vss 3f   $ estimated wire load
CW_vbp vbp vss 5f   $ estimated wire load
CW_vbn vbn vss 5f   $ estimated wire load
CW_vbpc vbpc vss 3f   $ estimated wire load
CW_boost boost vss 3f   $ estimated wire load
CW_fast fast vss 3f   $ estimated wire load
CW_settle settle vss 5f   $ estimated wire load

.ends bias_cgm
