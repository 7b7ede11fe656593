.subckt dc_replica ref vdd vss vbpm vbpc
* SCALED MAIN AMPLIFIER
* tia_main at one fifth, with its output divider, so ref sits at the level of in
* NMOS fingers of 9 um as in tia_main, since the finger width moves Vgs by several mV.
* The PMOS has 8 um fingers against 10 um in tia_main. No NMOS cascode, as in tia_main.
XMN ref ref vss vss sg13_lv_nmos w=18u l=0.6u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u   $ diode, see below
XMPC ref vbpc pd vdd sg13_lv_pmos w=64u l=0.3u ng=8 as=13.6p ad=12.2p ps=83.3u pd=67.0u
* PMOS gate on the local diode of tia_main, whose gp it feeds, so ref follows the level of in
XMP pd vbpm vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=6.8p ad=5.4p ps=40.7u pd=33.4u

* divider at five times the tia_main resistance, in equal segments
XRL1 vdd rl1 vss rppd w=1u l=273u b=0
XRL2 rl1 rl2 vss rppd w=1u l=273u b=0
XRL3 rl2 rl3 vss rppd w=1u l=273u b=0
XRL4 rl3 rl4 vss rppd w=1u l=273u b=0
XRL5 rl4 ref vss rppd w=1u l=273u b=0
XRL6 ref rl6 vss rppd w=1u l=105u b=0
XRL7 rl6 rl7 vss rppd w=1u l=105u b=0
XRL8 rl7 rl8 vss rppd w=1u l=105u b=0
XRL9 rl8 rl9 vss rppd w=1u l=105u b=0
XRL10 rl9 vss vss rppd w=1u l=105u b=0

* DIODE CONNECTION
* The amplifier's output is ref itself, so ref sits where tia_main's input sits with in = out, and settles in tens of ns.
* The 11 MOhm filter that stood here released ref 2 to 7 mV off at the fall of settle. gm_aux now takes
* ref only into its gr network, whose 2.2 MOhm and 40 pF feed filters it before it reaches the signal.

* WIRE LOADS
* estimated wire load
CW_ref ref vss 10f
.ends dc_replica
