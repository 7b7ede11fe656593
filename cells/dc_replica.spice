.subckt dc_replica ref vdd vss vbp vbpc vbnc settle
* SCALED MAIN AMPLIFIER
* tia_main at one fifth, with its output divider, so ref sits at the level of in
* NMOS fingers of 9 um as in tia_main, since the finger width moves Vgs by several mV.
* The PMOS has 8 um fingers against 10 um in tia_main. vbnc is left unused, as in tia_main.
XMN amp ref vss vss sg13_lv_nmos w=18u l=0.6u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u
XMPC amp vbpc pd vdd sg13_lv_pmos w=64u l=0.3u ng=8 as=13.6p ad=12.2p ps=83.3u pd=67.0u
* PMOS gate straight at vbp because it carries no signal
XMP pd vbp vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=6.8p ad=5.4p ps=40.7u pd=33.4u

* divider at five times the tia_main resistance, in equal segments
XRL1 vdd rl1 vss rppd w=1u l=273u b=0
XRL2 rl1 rl2 vss rppd w=1u l=273u b=0
XRL3 rl2 rl3 vss rppd w=1u l=273u b=0
XRL4 rl3 rl4 vss rppd w=1u l=273u b=0
XRL5 rl4 amp vss rppd w=1u l=273u b=0
XRL6 amp rl6 vss rppd w=1u l=105u b=0
XRL7 rl6 rl7 vss rppd w=1u l=105u b=0
XRL8 rl7 rl8 vss rppd w=1u l=105u b=0
XRL9 rl8 rl9 vss rppd w=1u l=105u b=0
XRL10 rl9 vss vss rppd w=1u l=105u b=0

* FEEDBACK AND LOW-PASS FILTER
* The feedback resistor is the filter resistor and ref is the amplifier input.
* The loop then takes up the gate current of the loads, which would drop several mV across an open filter.
* 11 MOhm of rhigh with about 4 pF puts the corner near 3.6 kHz, far below the servo crossover, which
* suppresses what passes below it. A PMOS pseudo-resistor set a corner of a few Hz, and ref then drifted
* by 2 mV for tens of us after settle fell.
XRF1 amp rf1 vss rhigh w=0.5u l=400u b=0
XRF2 rf1 rf2 vss rhigh w=0.5u l=400u b=0
XRF3 rf2 rf3 vss rhigh w=0.5u l=400u b=0
XRF4 rf3 rf4 vss rhigh w=0.5u l=400u b=0
XRF5 rf4 rf5 vss rhigh w=0.5u l=400u b=0
XRF6 rf5 rf6 vss rhigh w=0.5u l=400u b=0
XRF7 rf6 rf7 vss rhigh w=0.5u l=400u b=0
XRF8 rf7 rf8 vss rhigh w=0.5u l=400u b=0
XRF9 rf8 rf9 vss rhigh w=0.5u l=400u b=0
XRF10 rf9 ref vss rhigh w=0.5u l=400u b=0
XCF1 ref vss cap_cmim w=30u l=30u
XCF2 ref vss cap_cmim w=30u l=30u

* settle switch
XMS amp settle ref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE LOADS
* estimated wire load
CW_amp amp vss 5f
* estimated wire load
CW_ref ref vss 5f
.ends dc_replica
