# Crossings and corners

The three corners of the specification do not reach every end of its ranges. We ran each block's shortest testbench once, outside CI, at the four crossings below, and the whole circuit's pulse testbench with them. No block stopped working and no figure missed its limit there, so no crossing became a row of its own.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | typical |
| fast_hot_low | ff | 1.08 V | 70 C | typical |
| ss_bcs_hot | ss | 1.08 V | 70 C | bcs |
| ff_wcs_cold | ff | 1.32 V | 0 C | wcs |

Runs of 24 December 2026 with `benches/design.toml`, where every block is a schematic. The servo and pulse tables are on commit d071a41, which shorts the servo's zero resistor in normal mode. The other tables are on commit 43ef21a, and d071a41 changed none of their blocks.

## Blocks

bias_cgm, `bias_startup` and `bias_ramp`, on the netlist of commit f1c0a72. Its rise detector's cascodes take `vss` and its feedback capacitor is 25 fF, and the hold before `fast` falls is 0.9 pF. Times are from the start of the ramp, and each spread is over 30 mismatch samples:

| Figure | slow_cold | fast_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| boost falls, 1 us ramp (us) | 1.627 | 1.551 | 1.416 | 1.677 |
| settle falls, 1 us ramp (us, 1.0 to 2.5) | 2.019 | 2.015 | 1.929 | 1.983 |
| settle falls over the samples (us) | 1.984 to 2.045 | 1.976 to 2.083 | 1.923 to 2.111 | 1.949 to 2.017 |
| fast falls, 1 us ramp (us, at most 2.5) | 2.290 | 2.336 | 2.283 | 2.195 |
| fast falls over the samples (us) | 2.257 to 2.323 | 2.295 to 2.395 | 2.284 to 2.474 | 2.158 to 2.231 |
| supply at the trip (V) | 0.750 | 0.590 | 0.826 | 0.543 |
| bias lines within 2% (us after the ramp) | 0.67 | 0.60 | 0.46 | 0.73 |
| boost, settle, fast after a 10 us ramp ends (us) | 0.62, 1.02, 1.29 | 0.59, 1.05, 1.37 | 0.52, 1.03, 1.38 | 0.73, 1.04, 1.25 |
| boost, settle, fast after a 100 us ramp ends (us) | 0.42, 0.81, 1.08 | 0.56, 1.02, 1.34 | 0.36, 0.88, 1.23 | 0.59, 0.90, 1.11 |
| settle after a 20 mV step at 50 us | low | low | low | low |
| settle after a dip to 0.3 V | re-armed | re-armed | re-armed | re-armed |
| settle falls after the dip ends (us) | 0.89 | 0.91 | 0.90 | 0.97 |

Rows `settle_fall_mismatch`, `fast_fall`, `ramp_10us`, `ramp_100us`, `settle_after_100us` and `step_latched` of `benches/design.toml` are met at the four crossings. Row `brownout_rearm` is met at the four crossings too (`bias_ramp` on commit cf4f5cf, which gives the two dip rows of the table; the other rows come from the earlier runs named above). At 0.3 V and 0 C every device of the detector is deep in subthreshold, so its reference branch no longer pulls `detect` down. The brown-out sensor of bias_cgm keeps a copy of the supply on 0.25 pF behind a PMOS diode, and an inverter powered from that copy pulls `detect` low through its own NMOS once `vdd` has fallen well below it, with no bias current.

tia_main, `tia_main_gain`:

| Figure | slow_cold | fast_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| mid-band gain (25 to 35) | 28.93 | 27.64 | 28.59 | 29.52 |
| XMN1 vds - vdsat (mV) | 258 | 126 | 221 | 171 |
| XMP1 vds - vdsat (mV) | 60 | 106 | 74 | 128 |
| XMP2 vds - vdsat (mV) | 367 | 320 | 251 | 615 |

dc_replica, `dc_replica_dc`:

| Figure | slow_cold | fast_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| ref against the main input (mV) | 0.44 | 1.30 | 0.52 | 1.18 |
| settling of ref (us) | 0.027 | 0.029 | 0.033 | 0.032 |

gm_aux, `gm_aux_gm`:

| Figure | slow_cold | fast_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| transconductance (mS, at least 10) | 16.07 | 12.65 | 12.89 | 15.80 |
| DC current drawn from sum (uA, within 20) | 10.4 | 4.4 | 4.9 | 4.5 |

tia_aux with the servo, `aux_servo`:

| Figure | slow_cold | fast_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| transimpedance (kOhm) | 2.29 | 2.33 | 2.14 | 2.41 |
| offset with +130 uA into sum (mV) | -0.24 | 0.32 | -0.73 | 0.15 |
| offset with -130 uA into sum (mV) | 0.56 | 2.67 | 1.69 | 0.80 |

servo, `servo_loop`:

| Figure | slow_cold | fast_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| phase margin, normal mode (deg, at least 55) | 84.3 | 84.9 | 85.2 | 83.0 |
| crossover, normal mode (kHz) | 189 | 137 | 122 | 233 |
| phase margin, fast mode (deg, at least 55) | 93.6 | 100.8 | 117.0 | 65.1 |
| crossover, fast mode (MHz) | 10.8 | 6.3 | 3.4 | 13.5 |

## Whole circuit

`pulse`:

| Figure | slow_cold | fast_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| differential peak (mV, at least 110) | 148.4 | 149.6 | 140.6 | 160.9 |
| peaking time (ns, at most 40) | 34.9 | 34.7 | 33.7 | 35.7 |
| main peak (mV) | 61.7 | 59.6 | 58.9 | 63.5 |
| auxiliary peak (mV) | 86.7 | 90.1 | 81.6 | 97.4 |
| idle offset (mV) | -1.1 | 0.7 | 0.3 | 0.1 |
| supply current (mA) | 1.97 | 2.90 | 3.08 | 2.16 |

## Offset and the servo's range

The offset testbench with 30 mismatch samples at each corner, `signoff/tia.toml` with gm_aux extracted, commit 43ef21a. The row itself holds at typ only. At slow and fast the testbench reads the offset 5 us after the ramp, before the start-up of those corners has finished (see the start-up rows), so its spread there is larger than the servo's input offset.

| Figure | typ | slow | fast |
|---|---|---|---|
| mean offset (mV) | -0.94 | -13.2 | -12.5 |
| sigma (mV) | 1.60 | 10.2 | 25.1 |
| steered branch into corr, least and greatest (uA) | 168.6 and 259.8 | 147.5 and 214.8 | 136.3 and 313.7 |
| other steered branch, least and greatest (uA) | 152.1 and 259.7 | 71.8 and 164.9 | 260.7 and 484.7 |
| sigma of the branch into corr (uA) | 21.4 | 15.3 | 57.5 |

No branch came within 70 uA of zero on any sample, so the servo stayed inside its range everywhere. The skew of `startup_skew` (6.7 mV on the replica's input NMOS, about 60 uA) is three sigma of the steered current at typ.

The start-up testbench with a skew of 14.6 mV, about 130 uA, on the same commit:

| Corner | Skew | branch into corr (uA) | other branch (uA) | start-up (us) |
|---|---|---|---|---|
| typ | +14.6 mV | 75.8 | 338.7 | 86.7 |
| typ | -14.6 mV | 339.2 | 80.0 | 3.0 |
| slow | +14.6 mV | 46.9 | 243.8 | 717 |
| slow | -14.6 mV | 267.3 | 29.1 | 437 |
| fast | +14.6 mV | 127.3 | 467.6 | 96.7 |
| fast | -14.6 mV | 429.4 | 169.6 | 51.9 |

The servo holds 130 uA of either sign at every corner. Its least branch is 29 uA at slow.

## Noise contributors

`make noise BRANCH=full`, largest contributors by share of the output noise power.

| Contributor | typ before, b6bd9ee | typ, 43ef21a | typ, d071a41 | fast, d071a41 |
|---|---|---|---|---|
| total (mV rms) | 0.535 | 0.541 | 0.495 | 0.556 |
| tia_main XMP1 | 20.8 % | 22.2 % | 27.3 % | 26.3 % |
| tia_main XMN1 | 10.2 % | 12.4 % | 15.2 % | 13.8 % |
| tia_main Rf | 8.3 % | 11.7 % | 13.7 % | 13.0 % |
| gm_aux XMPI | 6.8 % | 10.5 % | 11.8 % | 12.7 % |
| gm_aux XMNI | 4.6 % | 6.4 % | 7.1 % | 7.2 % |
| gm_aux ref half and mirrors | 23.1 % | none | none | none |
| servo level shifter (XMF, XMFB) | 8.7 % | 2.7 % | under 2.4 % | under 2.4 % |
| servo zero resistor XRZ | none | 16.5 % | none | none |

What remains is the in half of gm_aux and the main amplifier with its Rf, which carry the signal. On 43ef21a the servo's zero resistor, added for the fast mode's phase margin, gave 16.5% at typ. d071a41 shorts it once settle falls.
