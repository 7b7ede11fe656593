.subckt servo outp outn corr vdd vss vbn settle fast boost

* LOCAL DEGENERATED REFERENCE
* 40 uA in the tail's diode, so that pref settles within the settle interval with 22 pF on it.
* At 20 uA pref was still 0.16 mV off when settle fell.
XMNR1 pref vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNR2 pref vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR pref pref spr vdd sg13_lv_pmos w=40u l=1u ng=8 as=8.5p ad=6.8p ps=51.4u pd=41.4u
* 60 mV of degeneration
XRPR vdd spr vss rppd w=8u l=46.2u b=0
* 20 uA sink reference
XMPN nref pref spn vdd sg13_lv_pmos w=20u l=1u ng=4 as=4.25p ad=3.4p ps=25.7u pd=20.7u
XRPN vdd spn vss rppd w=4u l=46.2u b=0
XMND nref nref snd vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.36p ps=10.7u pd=8.68u
XRND snd vss vss rppd w=4u l=46.2u b=0

* VBN FILTER
* The bias core's noise on vbn reached corr through the level shifter and the integrator tail.
* 2.2 MOhm and 4.05 pF keep the R C^2 of the former 4.4 MOhm and 2.7 pF, and halve the drop of the
* gates' current, 0.22 mV at fast with 4.4 MOhm. 11 pF to vdd dragged vbn 140 mV high during the ramp.
XRBF1 vbn rbf1 vss rhigh w=0.5u l=400u b=0
XRBF2 rbf1 vbnl vss rhigh w=0.5u l=400u b=0
XCBF1 vbnl vss cap_cmim w=30u l=30u
XCBF2 vbnl vss cap_cmim w=30u l=30u
XCBF3 vbnl vss cap_cmim w=30u l=30u
* precharge switch and dummies
* The 8 and 16 um switches left about 1 mV of channel charge on the filters when settle fell. 2 and 4 um
* still precharge at slow, where the lines sit mid-rail. The NMOS dummy is 0.6 of the switch, because
* more than half of its channel charge reaches the filter side; half left -0.14 to -0.34 mV.
XMBFN vbnl settle vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBFP vbnl settleb vbn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBDN vbnl settleb vbnl vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMBDP vbnl settle vbnl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STEERING REFERENCE
* Replica of a steering device at its balanced density, so the tail keeps 0.25 V
* 20 uA, as at 5 uA its noise through the steering pair was a third of the output noise
XRRF vdd srf vss rppd w=2u l=97u b=0
XMRF vref vref srf vdd sg13_lv_pmos w=40u l=0.3u ng=4 as=8.5p ad=6.8p ps=51.4u pd=41.4u
XMNF vref vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LEVEL SHIFT
* Follower from vint down to the steering gate, so vint stays inside the integrator's range at every corner
* 160 uA, as at 40 uA the follower and its source gave 9% of the output noise power
XMF vdd vint gate vss sg13_lv_nmos w=32u l=1u ng=16 as=5.78p ad=5.44p ps=38.89u pd=37.36u
XMFB gate vbnl vss vss sg13_lv_nmos w=32u l=1u ng=16 as=5.78p ad=5.44p ps=38.89u pd=37.36u
* 3 pF keeps the follower's pole where the fast mode had it at 40 uA, and filters its noise
XCG vdd gate cap_cmim w=45u l=45u

* STEERING REFERENCE FILTER
* 1.1 MOhm and 5.4 pF put a 27 kHz pole below the servo crossover, and settle shorts the resistor.
* The capacitor goes to vss, so that the PMOS diode charges it during the ramp. With it to vdd and
* 5 uA in XMNF, pulling it down took over 1 us.
XRVF vref vrefl vss rhigh w=0.5u l=400u b=0
XCVF1 vrefl vss cap_cmim w=30u l=30u
XCVF2 vrefl vss cap_cmim w=30u l=30u
XCVF3 vrefl vss cap_cmim w=30u l=30u
XCVF4 vrefl vss cap_cmim w=30u l=30u
* precharge switch and dummies, sized as on vbnl
XMVFN vrefl settle vref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVFP vrefl settleb vref vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVDN vrefl settleb vrefl vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMVDP vrefl settle vrefl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* local settle inverter
XMIN settleb settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP settleb settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* local fast inverter
XMINF fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIPF fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL REFERENCE FILTER
* Filtered with the sink, so that the noise they share from vbn still cancels in corr.
* The 360 um2 gate of XMT leaks 1.3 nA at fast, which dropped 1.45 mV across the former 1.1 MOhm.
* 110 kOhm and 17.6 pF keep the R C^2 of 1.1 MOhm and 5.4 pF, and drop 0.15 mV.
XRPF pref prefl vss rhigh w=0.5u l=40u b=0
XCPF1 prefl vss cap_cmim w=30u l=30u
XCPF2 prefl vss cap_cmim w=30u l=30u
XCPF3 prefl vss cap_cmim w=30u l=30u
XCPF4 prefl vss cap_cmim w=30u l=30u
XCPF5 prefl vss cap_cmim w=30u l=30u
XCPF6 prefl vss cap_cmim w=30u l=30u
XCPF7 prefl vss cap_cmim w=30u l=30u
XCPF8 prefl vss cap_cmim w=30u l=30u
XCPF9 prefl vss cap_cmim w=30u l=30u
XCPF10 prefl vss cap_cmim w=30u l=30u
XCPF11 prefl vss cap_cmim w=30u l=30u
XCPF12 prefl vss cap_cmim w=30u l=30u
XCPF13 prefl vss cap_cmim w=30u l=30u
* precharge switch and half-size dummies
* Wider than on the other lines for the 22 pF, whose charge step stays within 0.05 mV.
XMPFN prefl settle pref vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPFP prefl settleb pref vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPDN prefl settleb prefl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPDP prefl settle prefl vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SINK REFERENCE FILTER
* XMPN and XRND reached corr through the sink. 1.1 MOhm and 5.4 pF to vdd keep the R C^2 of the
* former 4.4 MOhm and 2.7 pF, where the gate current of XMS dropped 0.35 mV at fast.
XRNF nref nrefl vss rhigh w=0.5u l=400u b=0
XCNF1 vdd nrefl cap_cmim w=30u l=30u
XCNF2 vdd nrefl cap_cmim w=30u l=30u
XCNF3 vdd nrefl cap_cmim w=30u l=30u
XCNF4 vdd nrefl cap_cmim w=30u l=30u
* precharge switch and dummies, sized as on vbnl
XMNFN nrefl settle nref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNFP nrefl settleb nref vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNDN nrefl settleb nrefl vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNDP nrefl settle nrefl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STEERED TAIL AND SINK
* 360 uA tail, 9 times the reference
XRT vdd st vss rppd w=20u l=12.6u b=0
XMT tail prefl st vdd sg13_lv_pmos w=360u l=1u ng=72 as=62.9p ad=61.2p ps=395.2u pd=384.5u
* gate low steers the tail into corr
XMA corr gate tail vdd sg13_lv_pmos w=360u l=0.3u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u
XMB vss vrefl tail vdd sg13_lv_pmos w=360u l=0.3u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u
* 180 uA sink, 9 times the reference
XMS corr nrefl ss vss sg13_lv_nmos w=72u l=1u ng=36 as=12.92p ad=12.24p ps=88.92u pd=84.24u
XRS ss vss vss rppd w=10u l=12.6u b=0

* INTEGRATOR
* Composite input devices, a wide top over a narrow bottom, for a DC gain of several hundred
XM1A m1 outp ti vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1B vint outp m1 vss sg13_lv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2A m2 outn ti vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2B mir outn m2 vss sg13_lv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
* outp sits on the output side, so outp above outn pulls vint down
XM3 mir mir vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 vint mir vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.2 uA tail in normal operation
XMTI ti vbnl vss vss sg13_lv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Second pair, reaching vint only while fast is high, for a 15 times faster loop
* It has its own wide devices and tail, which leave headroom for 3 uA at the outp level.
* Composite as well, with a long top, since fo sits at vint and fm 0.26 V lower. A plain 80u/2u pair
* balanced 6 mV away from the normal pair, and a 160u/0.5u top still 2.3 mV at typ.
XM5A f5 outp ti2 vss sg13_lv_nmos w=40u l=4u ng=4 as=8.5p ad=6.8p ps=51.4u pd=41.4u
XM5B fo outp f5 vss sg13_lv_nmos w=320u l=1u ng=32 as=68p ad=54.4p ps=413.6u pd=330.9u
XM6A f6 outn ti2 vss sg13_lv_nmos w=40u l=4u ng=4 as=8.5p ad=6.8p ps=51.4u pd=41.4u
XM6B fm outn f6 vss sg13_lv_nmos w=320u l=1u ng=32 as=68p ad=54.4p ps=413.6u pd=330.9u
* Its own mirror, so the end of fast mode leaves the current of XM3 and XM4 as it was.
* Cutting 2 uA out of the shared mirror moved its gate 0.1 V and put 4 to 10 mV on vint.
* Composite devices, a narrow bottom under a wide top, hold the bottom pair at equal drain voltages.
* A plain 8u/4u mirror left the fast mode's balance 4.7 mV from the normal mode's, as vint sits 0.15 V
* above the diode, which the normal mode then removed at 1.5 us per e-fold.
XM7 fmb fm vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 fm fm fmb vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=6.8p ps=51.4u pd=41.4u
XM8 fob fm vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 fo fm fob vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=6.8p ps=51.4u pd=41.4u
* Tail from vbn, not vbnl, and never cut, as the gate charge of a cut tail stepped vbnl by 0.3 mV.
* It costs 3.4 uA, and the pair reaches vint only through the output switch.
XMTS ti2 vbn vss vss sg13_lv_nmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* output switch and half-size dummies
XMON vint fast fo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOP vint fastb fo vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMODN vint fastb vint vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMODP vint fast vint vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fo held at vdd in normal mode, so no node floats in an operating point
* Its gate is delayed some 20 ns by a weak pull-down, so that it closes once the output switch is open.
XMFU fo fastd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIND fastd fastb vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIPD fastd fastb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 12.2 pF, six parts to vdd and three to vss, so that vint powers up near 0.67 vdd, close to where it ends.
* 9.5 pF gave 50 deg in fast mode at fast.
* All to vdd, the fast mode had to slew it 0.3 V and at slow left outp 170 mV off when settle fell.
* 8.6 kOhm in series puts a zero near 1.5 MHz, which the fast mode needs for its phase margin.
* A slower fast pair had the margin but could not slew the capacitor before settle fell.
* The switch shorts it once fast falls, as its noise reached the steering gate and gave 17% of the output noise power.
XRZ vint vcap vss rppd w=1u l=33u b=0
XMZN vint fastb vcap vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZP vint fast vcap vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Half-size dummies take back the switch's channel charge, about 8 fC or 0.7 mV on vint.
XMZDN1 vint fast vint vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMZDN2 vcap fast vcap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMZDP1 vint fastb vint vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZDP2 vcap fastb vcap vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCI1 vdd vcap cap_cmim w=30u l=30u
XCI2 vdd vcap cap_cmim w=30u l=30u
XCI3 vdd vcap cap_cmim w=30u l=30u
XCI4 vdd vcap cap_cmim w=30u l=30u
XCI5 vdd vcap cap_cmim w=30u l=30u
XCI6 vcap vss cap_cmim w=30u l=30u
XCI7 vcap vss cap_cmim w=30u l=30u
XCI8 vdd vcap cap_cmim w=30u l=30u
XCI9 vcap vss cap_cmim w=30u l=30u

* INTEGRATOR PRESET
* While boost is high the divider holds vcap at 0.76 vdd, where it ends at every corner, and the fast mode
* acquires from there once boost falls. Without it a 10 us ramp left vint railed by the fast pair, which
* saturates while the supply rises, and 0.11 V short when fast fell at slow. The divider is open at both
* ends once boost falls, so it draws no current and adds no noise in operation.
XMPB ptop boostb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.7p ad=1.36p ps=10.7u pd=8.68u
XRP1 ptop vcap vss rppd w=1u l=22u b=0   $ 0.24 of the divider
XRP2 vcap pbot vss rppd w=1u l=70u b=0   $ 0.76, 24 kOhm in all, 4.4 kOhm against the fast pair's tail
XMNB pbot boost vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.85p ad=0.68p ps=5.7u pd=4.68u
* local boost inverter
XMINB boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIPB boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRES
* estimated wire load
CW_vint vint vss 3f
* estimated wire load
CW_tail tail vss 5f
* estimated wire load
CW_gate gate vss 3f
* estimated wire load
CW_corr corr vss 5f
* estimated wire load
CW_ptop ptop vss 2f
* estimated wire load
CW_pbot pbot vss 2f
* estimated wire load
CW_boostb boostb vss 2f

.ends servo
