# Model of noise and errors

The model in `model/` predicts the differential output noise, the pulse and the offset of the channel from the parameters of its blocks. The command testbench `model` in `signoff/tia.toml` runs the block testbenches of `benches/model/` at each corner, fits their results, runs the whole circuit's `.noise` at `outp - outn` and prints `noise_error_pct` for the row model_noise. `make budget CORNER=...` prints the table of a corner.

## Equations

Both shunt-feedback stages, tia_main and tia_aux, share one description. An open-loop gain `a0 / (1 + s tau)`, a feedback resistor `rf` with `cf` across it, and a capacitance `cin` from the input to ground give

    P(s)   = (1 + s tau)(1 + s rf cf) + a0 (1 + s rf cf) + s cin rf (1 + s tau)
    out/i  = -a0 rf / P            v_in/i = rf (1 + s tau) / P
    v_in/e = -a0 (1 + s rf cf) / P out/e  = -a0 (1 + s rf cf + s cin rf) / P

for a current `i` into the input and the amplifier's input noise `e`.

- `in` carries the detector's 10 pF, tia_main's own capacitance, gm_aux's input and the wire load.
- `sum` carries tia_aux's own capacitance, the outputs of gm_aux and the servo, and the wire load.
- gm_aux turns `v_in` into current drawn from `sum` with the transconductance `gm`, so `outp = gm za v_in` with `za = a0 rf / P` of tia_aux.
- The servo integrates `outp - outn` into `sum` with the transconductance `K/s`. Its loop gain `T = K za / s` high-passes the whole of `outp - outn` by `1/(1 + T)`.

Each source has a density `S = white (1 + corner/f)`. The model integrates `S |H|^2` from 1 kHz to 1 GHz in closed form. `|H(j2 pi f)|^2` is split into partial fractions over its poles, `K + sum c_m / (u - u_m)`, whose integral is a sum of logarithms, and the flicker part adds one logarithm for each pole. A one-pole and a two-pole transfer are the cases that the unit tests check against kT/C and against the noise bandwidth `pi Q f0 / 2`.

| Source | Density from | Transfer to `outp - outn` |
|---|---|---|
| tia_main amplifier | input-referred density of the tia_main testbench | `(gm za v_in/e - out/e)(1/(1 + T))`, one term with both paths |
| tia_main Rf | `4kT/rf` | `(gm za v_in/i - out/i)(1/(1 + T))`, one term with both paths |
| gm_aux | output current density of the gm_aux testbench | `za / (1 + T)` |
| tia_aux amplifier and Rf | as for tia_main | `out/e / (1 + T)` and `za / (1 + T)` |
| servo | input voltage and white output current of the servo testbench | `T / (1 + T)` and `za / (1 + T)` |

The sources on `in` reach both paths with opposite signs, so each is one term with the transfer of both paths. Adding the totals of the two paths instead would miss the signal-like scaling of Rf and the partial cancellation of the amplifier near 15 MHz.

## Parameters

Every parameter comes from a testbench of `benches/model/` at the same corner, on the netlists that signoff gives the testbench, so gm_aux is its extracted layout in `signoff/tia.toml`. Nothing is typed in. The detector capacitance and the wire loads are read from the channel testbench and the top cell.

| Testbench | Block | Parameters |
|---|---|---|
| `stage.sp` | tia_main, tia_aux | `a0` at 100 kHz and its -3 dB frequency with Rf loading the output, `rf` and `cf` from the feedback admittance, the input capacitance at 1 MHz, the input-referred noise fitted from 30 kHz to 30 MHz, the input level's sensitivity to each device's threshold |
| `gm_aux.sp` | gm_aux with dc_replica | `gm` and the input and output capacitances at 1 MHz, the output noise current fitted from 100 kHz to 30 MHz, the DC current at the level of `ref`, the sensitivity of `ref` to each replica device |
| `servo.sp` | servo | `K` from the transconductance at 1 kHz (10 kHz checks the integrator), input voltage noise and white output current from 3 kHz to 30 MHz, the steered tail and the sink, the balance's sensitivity to each input and mirror device |
| `channel.sp` | whole circuit | `.noise` at `outp - outn` from 1 kHz to 1 GHz, which the row compares |

Each block testbench runs on its own bias_cgm with `settle` held low, so the bias noise counts in each block that it feeds. dc_replica's noise counts in gm_aux's.

## Errors

- Peak and peaking time come from the response of the two paths to the detector pulse, with the servo's high-pass on `outp - outn`.
- The servo holds `outp - outn` at its own input offset, so the differential offset is the servo's. Its spread is `sqrt(sum (S_i sigma_i)^2)` over the servo's input and mirror devices, with `sigma_i` from the threshold mismatch coefficient in the kit's mismatch library and each device's area in the netlist.
- The servo supplies `sum` with the current that levels `outp` with `outn`. Its random part comes from the levels of `in` and `ref`, which gm_aux turns into current, and from gm_aux's in half. The model splits gm_aux's transconductance equally between its NMOS and PMOS, because the extracted devices cannot be probed. The share of the servo's range is that current at 3 sigma over the steered tail less the sink, or over the sink, whichever side it uses.

## What limits snr_gain

`python3 -m model.snr_gain RECORD` prints the figures below from a model record. These come from the model testbench at typ in the whole `signoff run` of 24 December 2026 on commit 0b4b53e, the run of the datasheet. There the model gives an snr_gain of 0.952, the auxiliary gain from `in` to `outp` is 43.6 at 1 kHz, and the corner of `(cin + cf) rf` is at 348 kHz.

| Band (Hz) | amplifier at outn | amplifier at outp - outn | Rf at outn | Rf at outp - outn | auxiliary blocks at outp - outn |
|---|---|---|---|---|---|
| 1e+03 to 1e+05 | 6 uV | 43 uV | 7 uV | 5 uV | 71 uV |
| 1e+05 to 1e+06 | 7 uV | 155 uV | 20 uV | 47 uV | 120 uV |
| 1e+06 to 1e+07 | 75 uV | 243 uV | 61 uV | 153 uV | 174 uV |
| 1e+07 to 1e+08 | 162 uV | 219 uV | 47 uV | 117 uV | 211 uV |
| 1e+08 to 1e+09 | 58 uV | 58 uV | 2 uV | 5 uV | 94 uV |

| Change, in the model alone | snr_gain |
|---|---|
| gm_aux's transconductance times 0.5, its capacitance unchanged | 0.815 |
| gm_aux's transconductance times 2, its capacitance unchanged | 1.026 |
| outp shaped as outn per volt on in | 0.629 |
| the same, with a noiseless auxiliary path | 1.178 |

- The auxiliary path's gain from `in` to `outp` is flat at about 44 up to tia_aux's bandwidth. The main amplifier's noise reaches `outn` with a gain near 1 below the corner of `(cin + cf) rf` and rises above it, so the two match only near 15 MHz. Below that the auxiliary path adds the amplifier's noise, 40 to 240 uV in each decade up to 10 MHz, where `outn` carries 6 to 75 uV.
- Rf's noise and the signal share one transfer, so both paths scale it as they scale the signal, and no path shape cancels it.
- gm_aux, tia_aux and the servo add 70 to 210 uV a decade that `outn` does not carry.
- Even with `outp` shaped exactly as `outn` per volt on `in`, which cancels the amplifier's noise at every frequency, and with a noiseless auxiliary path, the model gives 1.18. With the present auxiliary noise that shape gives 0.63. The stretch limit of 1.6 is out of reach for a detector that is a capacitance, since the cancelling scheme needs a source resistance for the paths to share the amplifier's noise and not the signal.
- Doubling gm_aux's transconductance raises the ratio to 1.03 in the model, before its doubled input capacitance is counted. We made no change. gm_aux draws 0.78 mA at typ in its own testbench (`signoff run signoff/gm_aux.toml` of the same run), so the change would add about 0.8 mA to the 2.5 mA of the channel for a few percent, and the added capacitance on `in` would take back part of it.

## Limits of the model

- The bias noise of one bias_cgm reaches all blocks in the channel. The model adds it in power, once in each block.
- tia_main's gain has one pole. The cascode node and the AC-coupled PMOS gate add poles that the fit folds into `tau` and the input capacitance at 1 MHz, and the Miller part of that capacitance is taken at 1 MHz.
- Below 10 kHz the fitted densities miss the gate feeds' own shape, which the servo's loop suppresses by up to 200 times there.
