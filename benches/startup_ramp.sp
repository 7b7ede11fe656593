onechannel-tia start-up on 10 and 100 us supply ramps
.include ../cells/onechannel_tia.spice

* SUPPLY
* A ramp of tramp, set per case. The points every 10 ns from 0.4 to 1.9 us after the ramp
* change nothing but hold the steps of the long run short while settle falls, where steps of up to
* 0.25 us stopped on too small a timestep at node in.
.param tramp=1u
vdd vdd 0 pwl(0 0 {tramp} {vdd} {tramp+0.40u} {vdd} {tramp+0.41u} {vdd} {tramp+0.42u} {vdd} {tramp+0.43u} {vdd} {tramp+0.44u} {vdd} {tramp+0.45u} {vdd} {tramp+0.46u} {vdd} {tramp+0.47u} {vdd} {tramp+0.48u} {vdd} {tramp+0.49u} {vdd} {tramp+0.50u} {vdd} {tramp+0.51u} {vdd} {tramp+0.52u} {vdd} {tramp+0.53u} {vdd} {tramp+0.54u} {vdd} {tramp+0.55u} {vdd} {tramp+0.56u} {vdd} {tramp+0.57u} {vdd} {tramp+0.58u} {vdd} {tramp+0.59u} {vdd} {tramp+0.60u} {vdd} {tramp+0.61u} {vdd} {tramp+0.62u} {vdd} {tramp+0.63u} {vdd} {tramp+0.64u} {vdd} {tramp+0.65u} {vdd} {tramp+0.66u} {vdd} {tramp+0.67u} {vdd} {tramp+0.68u} {vdd} {tramp+0.69u} {vdd} {tramp+0.70u} {vdd} {tramp+0.71u} {vdd} {tramp+0.72u} {vdd} {tramp+0.73u} {vdd} {tramp+0.74u} {vdd} {tramp+0.75u} {vdd} {tramp+0.76u} {vdd} {tramp+0.77u} {vdd} {tramp+0.78u} {vdd} {tramp+0.79u} {vdd} {tramp+0.80u} {vdd} {tramp+0.81u} {vdd} {tramp+0.82u} {vdd} {tramp+0.83u} {vdd} {tramp+0.84u} {vdd} {tramp+0.85u} {vdd} {tramp+0.86u} {vdd} {tramp+0.87u} {vdd} {tramp+0.88u} {vdd} {tramp+0.89u} {vdd} {tramp+0.90u} {vdd} {tramp+0.91u} {vdd} {tramp+0.92u} {vdd} {tramp+0.93u} {vdd} {tramp+0.94u} {vdd} {tramp+0.95u} {vdd} {tramp+0.96u} {vdd} {tramp+0.97u} {vdd} {tramp+0.98u} {vdd} {tramp+0.99u} {vdd} {tramp+1.00u} {vdd} {tramp+1.01u} {vdd} {tramp+1.02u} {vdd} {tramp+1.03u} {vdd} {tramp+1.04u} {vdd} {tramp+1.05u} {vdd} {tramp+1.06u} {vdd} {tramp+1.07u} {vdd} {tramp+1.08u} {vdd} {tramp+1.09u} {vdd} {tramp+1.10u} {vdd} {tramp+1.11u} {vdd} {tramp+1.12u} {vdd} {tramp+1.13u} {vdd} {tramp+1.14u} {vdd} {tramp+1.15u} {vdd} {tramp+1.16u} {vdd} {tramp+1.17u} {vdd} {tramp+1.18u} {vdd} {tramp+1.19u} {vdd} {tramp+1.20u} {vdd} {tramp+1.21u} {vdd} {tramp+1.22u} {vdd} {tramp+1.23u} {vdd} {tramp+1.24u} {vdd} {tramp+1.25u} {vdd} {tramp+1.26u} {vdd} {tramp+1.27u} {vdd} {tramp+1.28u} {vdd} {tramp+1.29u} {vdd} {tramp+1.30u} {vdd} {tramp+1.31u} {vdd} {tramp+1.32u} {vdd} {tramp+1.33u} {vdd} {tramp+1.34u} {vdd} {tramp+1.35u} {vdd} {tramp+1.36u} {vdd} {tramp+1.37u} {vdd} {tramp+1.38u} {vdd} {tramp+1.39u} {vdd} {tramp+1.40u} {vdd} {tramp+1.41u} {vdd} {tramp+1.42u} {vdd} {tramp+1.43u} {vdd} {tramp+1.44u} {vdd} {tramp+1.45u} {vdd} {tramp+1.46u} {vdd} {tramp+1.47u} {vdd} {tramp+1.48u} {vdd} {tramp+1.49u} {vdd} {tramp+1.50u} {vdd} {tramp+1.51u} {vdd} {tramp+1.52u} {vdd} {tramp+1.53u} {vdd} {tramp+1.54u} {vdd} {tramp+1.55u} {vdd} {tramp+1.56u} {vdd} {tramp+1.57u} {vdd} {tramp+1.58u} {vdd} {tramp+1.59u} {vdd} {tramp+1.60u} {vdd} {tramp+1.61u} {vdd} {tramp+1.62u} {vdd} {tramp+1.63u} {vdd} {tramp+1.64u} {vdd} {tramp+1.65u} {vdd} {tramp+1.66u} {vdd} {tramp+1.67u} {vdd} {tramp+1.68u} {vdd} {tramp+1.69u} {vdd} {tramp+1.70u} {vdd} {tramp+1.71u} {vdd} {tramp+1.72u} {vdd} {tramp+1.73u} {vdd} {tramp+1.74u} {vdd} {tramp+1.75u} {vdd} {tramp+1.76u} {vdd} {tramp+1.77u} {vdd} {tramp+1.78u} {vdd} {tramp+1.79u} {vdd} {tramp+1.80u} {vdd} {tramp+1.81u} {vdd} {tramp+1.82u} {vdd} {tramp+1.83u} {vdd} {tramp+1.84u} {vdd} {tramp+1.85u} {vdd} {tramp+1.86u} {vdd} {tramp+1.87u} {vdd} {tramp+1.88u} {vdd} {tramp+1.89u} {vdd} {tramp+1.90u} {vdd})

* DETECTOR, IDLE
idet 0 in 0
cdet in 0 10p

* gm_aux is drawn, so its current is taken at its own supply ports
xdut in outp outn vdd 0 outn outp sum sum boost boost settle settle fast fast gmp gmn onechannel_core
vgmp vdd gmp 0
vgmn gmn 0 0

* ADC LOAD
cloadp outp 0 1p
cloadn outn 0 1p

.option method=gear reltol=1e-4 itl1=500 itl4=100

.control
* bias references, every block's bias-fed branch, the tia_aux output branch, the servo's steered branches,
* and gm_aux's supply and return
set branches = ( @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp6.nsg13_lv_pmos[ids] @n.xdut.xbias.xmn8.nsg13_lv_nmos[ids] @n.xdut.xmain.xmp1.nsg13_lv_pmos[ids] @n.xdut.xmain.xmn1.nsg13_lv_nmos[ids] @n.xdut.xreplica.xmp.nsg13_lv_pmos[ids] @n.xdut.xaux.xmp1.nsg13_lv_pmos[ids] @n.xdut.xaux.xmn1.nsg13_lv_nmos[ids] @n.xdut.xservo.xmpr.nsg13_lv_pmos[ids] @n.xdut.xservo.xmpn.nsg13_lv_pmos[ids] @n.xdut.xservo.xmrf.nsg13_lv_pmos[ids] @n.xdut.xservo.xmfb.nsg13_lv_nmos[ids] @n.xdut.xservo.xmti.nsg13_lv_nmos[ids] @n.xdut.xservo.xmt.nsg13_lv_pmos[ids] @n.xdut.xservo.xma.nsg13_lv_pmos[ids] @n.xdut.xservo.xmb.nsg13_lv_pmos[ids] @n.xdut.xservo.xms.nsg13_lv_nmos[ids] i(vgmp) i(vgmn) @n.xdut.xmain.xmpd.nsg13_lv_pmos[ids] @n.xdut.xaux.xmpd.nsg13_lv_pmos[ids] )

* FINAL CURRENTS
* Matched, at the end of 5 ms of transient after the 1 us ramp, as in the startup testbench.
set figure = 1
save v(vdd) v(settle) v(fast)
foreach b $branches
  save {$b}
end
tran 0.1n 5m 0 0.25u uic
let vfinal = v(vdd)[length(time) - 1]
set longplot = $curplot
let nbranch = 0
foreach b $branches
  let nbranch = nbranch + 1
end
let finals = vector(nbranch)
let drift = vector(nbranch)
let last = length(time) - 1
let k = 0
foreach b $branches
  let current = {$b}
  let finals[k] = current[last]
  meas tran earlier find {$b} at=4m
  let drift[k] = abs(earlier/finals[k] - 1)
  let k = k + 1
end
let core_final = finals[0]
let settle_final = v(settle)[last]
let worst_drift = vecmax(drift)
echo "at 5 ms: core $&core_final A, settle $&settle_final V, largest drift over the last ms $&worst_drift"
if core_final lt 2e-6
  echo "the bias core is off at 5 ms, no figure"
  set figure = 0
end
if settle_final gt 0.1
  echo "settle is still high at 5 ms, no figure"
  set figure = 0
end
if worst_drift gt 0.002
  echo "a branch still drifts at 5 ms, no figure"
  set figure = 0
end

* SLOWER RAMPS
* Matched, against the final currents above. Every branch is timed from the end of
* the ramp. One still outside 2% at the end of the run gives the run's length after the ramp, which
* fails the row, and says so.
foreach ramp 10e-6 100e-6
alterparam tramp = $ramp
reset
save v(vdd) v(settle) v(fast)
foreach b $branches
  save {$b}
end
let tstop = $ramp + 5e-6
tran 1n $&tstop 0 10n uic
* vectors of the new plot
let rampend = $ramp
let ramp_us = rampend*1e6
let tstop = rampend + 5e-6
let halfvdd = {$longplot}.vfinal/2
* a settle or fast that never falls gives no figure, without a failed measure
let lastpoint = length(time) - 1
set fell = 1
if v(settle)[lastpoint] gt halfvdd
  set fell = 0
end
if v(fast)[lastpoint] gt halfvdd
  set fell = 0
end
if vecmax(v(settle)) lt halfvdd
  set fell = 0
end
if $fell eq 1
  meas tran ramp_tfall when v(settle)=halfvdd fall=last
  meas tran ramp_tfast when v(fast)=halfvdd fall=last
  let settle_after_us = (ramp_tfall - rampend)*1e6
  let fast_after_us = (ramp_tfast - rampend)*1e6
  echo "ramp $&ramp_us us: settle falls $&settle_after_us us and fast $&fast_after_us us after the end of the ramp"
else
  echo "ramp $&ramp_us us: settle or fast has not fallen by the end of the run, no figure"
end
let worst = 0
let lastpoint = length(time) - 1
let k = 0
foreach b $branches
  let current = {$b}
  let late = time * (abs(current/{$longplot}.finals[k] - 1) gt 0.02)
  let settle_branch = (vecmax(late) - rampend)*1e6
  let enderror = abs(current[lastpoint]/{$longplot}.finals[k] - 1)
  if enderror gt 0.02
    let settle_branch = (tstop - rampend)*1e6
    echo "ramp $&ramp_us us: branch $b still outside 2% at the end of the run"
  end
  echo "ramp $&ramp_us us: branch $b last outside 2% at the ramp's end + $&settle_branch us"
  if settle_branch gt worst
    let worst = settle_branch
  end
  let k = k + 1
end
if $figure eq 1
  if $fell eq 1
    let ramp_settle_us = worst
    if rampend lt 50e-6
      echo "ramp10_settle_us = $&ramp_settle_us"
    else
      echo "ramp100_settle_us = $&ramp_settle_us"
    end
  end
end
end
.endc
.end
