# onechannel-tia

onechannel-tia is the front end of one avalanche-photodiode channel of a PET detector chip. It turns a 2.5 uA detector pulse (1 ns edges, 30 ns flat top, behind 10 pF) into a differential voltage pulse for the channel's ADC. It is a noise-cancelling transimpedance amplifier in IHP SG13G2, built from the 1.2 V sg13_lv devices, rppd and rhigh resistors and cap_cmim capacitors, and it runs from 1.08 to 1.32 V over 0 to 70 C.

The main path is a shunt-feedback TIA whose output `outn` falls with the pulse. A transconductor senses the main input `in` against a replica of its DC level and drives a second shunt-feedback stage, whose output `outp` rises. Both paths see the main amplifier's noise on `in` with the same sign, while the signal appears with opposite signs, so `outp - outn` carries the signal of both and cancels part of that noise. A slow servo holds `outp` at the level of `outn`, and a constant-gm bias with a start-up sequence feeds every block.

```
                          +---- Rf 30k ---+
                          |               |
 detector --> in ---------+--[ tia_main ]-+-------------------------+--> outn
 2.5 uA, 10 pF |                                                    |
               +--[ gm_aux ]--> sum --[ tia_aux, Rf2 Cf2 ]----+-----|--> outp
 dc_replica -ref-+               ^                            |     |
                                 +--- corr --[ servo ]<-------+-----+
 bias_cgm: vbp vbpc vbnc vbn settle, to every block
```

gm_aux departs from the plan in its ref half. A quarter-size copy of the in half sits on `ref`, and a small regulator holds its drains at the level of `ref` by setting the gate `gr` of its PMOS. `gr` is also the DC level of the in half's PMOS gate, through a 2.2 MOhm feed that filters it, so the ref half sets the in half's bias and never reaches `sum`. dc_replica is a diode-connected copy of tia_main at one fifth, and tia_main has a PMOS cascode only, with 1.5 pF on its output. bias_cgm ends `settle` by a supply detector with hysteresis and a timeout, about 0.8 us after the end of the supply ramp.

## Results

Figures from the whole `signoff run signoff/tia.toml` of 24 December 2026 on commit d071a41, with gm_aux extracted from its drawn layout and the other blocks as schematics with estimated wire loads. A row marked open stands in `signoff/pending` with its reason. The crossings of supply, temperature and passives that the corners do not reach are in `doc/crossings.md`.

| Row | Limit | typ | slow | fast | State |
|---|---|---|---|---|---|
| Peak differential output (mV) | at least 110 | 150.0 | 151.4 | 145.0 | met |
| Peaking time (ns) | at most 40 | 34.7 | 36.3 | 33.5 | met |
| SNR | at least 200 | 303 | 334 | 261 | met |
| Phase margin, main loop (deg) | at least 55 | 72.3 | 68.8 | 75.8 | met |
| Phase margin, auxiliary loop (deg) | at least 55 | 92.4 | 92.1 | 93.3 | met |
| Phase margin, servo, normal mode (deg) | at least 55 | 84.5 | 85.8 | 83.2 | met |
| Phase margin, servo, fast mode (deg), own row | at least 55 | 97.2 | 113.6 | 83.4 | met |
| settle ends at 1.08 V and 70 C, detector pairs at 3 sigma (us), own row | 1 to 2.5 | 1.75 | 1.87 | 1.61 | met |
| Start-up, last branch within 2% (us after the ramp) | at most 2 | 2.22 | 185 | 36 | open |
| Start-up with the replica skewed by 3 sigma of the steered current (us), own row | at most 2 | 2.69 | 365 | 59 | open |
| Offset, mean plus and minus 3 sigma of 30 samples (mV) | within 50 | -5.4 to 4.1 | | | met |
| Supply current (mA) | at most 4.5 | 2.50 | | | met |
| SNR of the whole circuit over the main path alone (stretch) | at least 1.6 | 1.00 | | | missed |
| Model against transistors, total noise (%) | at most 20 | | | | not built |

gm_aux alone, `signoff run signoff/gm_aux.toml` on the same commit, ends SIGNOFF PASS: zero DRC errors, an LVS match, its transconductance row met at every corner on the extracted netlist, and both planted faults caught.

## Set-up

The project needs `signoff`, the sign-off command that judges every row, with ngspice and the SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine two commands do the set-up and the main job:

```
make pulse CORNER=typ    # transient with the detector model: peak, peaking time, balance of the outputs
bash .ci/run             # installs what the tests use, then runs the test command, make test
```

On a clean clone of commit 9624b7e with an empty HOME, `bash .ci/run` passed in 521 s on 24 December 2026 (its own count of the test time), with its apt packages already installed on that machine. Its last lines are SIGNOFF PASS for gm_aux and SIGNOFF OPEN for tia, whose open rows are those in `signoff/pending`.

## Make targets

| Target | What it does |
|---|---|
| `make pulse CORNER=typ\|slow\|fast` | transient with the detector model, prints the peak, the peaking time and the balance of the two outputs; fails only when the simulation fails or a figure is missing |
| `make noise CORNER=... BRANCH=full\|main\|aux` | ngspice `.noise` from 1 kHz to 1 GHz at `outp - outn`, `outn` or `outp`, with the largest contributors by device and by block |
| `make layout` | draws gm_aux with `layout/gm_aux.py` into `build/gds/gm_aux.gds` |
| `make extract` | `signoff extract` on gm_aux (Magic and netgen), then the pulse testbench with the extracted gm_aux in place |
| `make rules` | measures LU.b and the wide-line spacing rules on the drawn gm_aux with `tools/layout_rules.py` |
| `make unit` | unit tests of the project's own measurement and rule code |
| `make signoff` | draws gm_aux, then `signoff run` on `signoff/gm_aux.toml` and `signoff/tia.toml` |
| `make test` | `make unit`, `make rules`, then `make signoff`; this is what CI runs |
| `make lock` | copies the locked limits from `../shared/lock` |

A wrong `CORNER` or `BRANCH` stops with the list of valid values.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top cell `onechannel_tia` |
| `layout/` | the klayout.db script that draws gm_aux from its netlist, and the script of its picture |
| `benches/` | one ngspice testbench a locked row, and `make` benches |
| `benches/blocks/` | block testbenches with their own bias fixtures |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tools/` | the noise and pulse reports behind `make noise` and `make pulse`, and the own rule script |
| `tests/` | unit tests, their cases, and the planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, the crossings and the picture of the gm_aux layout |

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | detector current, 10 pF detector capacitance |
| `outp` | output | auxiliary path output, rises with the pulse, 1 pF ADC load |
| `outn` | output | main path output, falls with the pulse, 1 pF ADC load |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | |
