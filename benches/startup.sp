onechannel-tia start-up on a 1 us supply ramp, matched and with the replica skewed by plus and minus 3 sigma
.include ../cells/onechannel_tia.spice

* SUPPLY
* 1 us ramp. The points every 10 ns from 1.4 to 2.9 us change nothing but hold the steps of the long run
* short while settle falls, where steps of up to 0.25 us stopped on too small a timestep at node in.
vdd vdd 0 pwl(0 0 1u {vdd} 1.40u {vdd} 1.41u {vdd} 1.42u {vdd} 1.43u {vdd} 1.44u {vdd} 1.45u {vdd} 1.46u {vdd} 1.47u {vdd} 1.48u {vdd} 1.49u {vdd} 1.50u {vdd} 1.51u {vdd} 1.52u {vdd} 1.53u {vdd} 1.54u {vdd} 1.55u {vdd} 1.56u {vdd} 1.57u {vdd} 1.58u {vdd} 1.59u {vdd} 1.60u {vdd} 1.61u {vdd} 1.62u {vdd} 1.63u {vdd} 1.64u {vdd} 1.65u {vdd} 1.66u {vdd} 1.67u {vdd} 1.68u {vdd} 1.69u {vdd} 1.70u {vdd} 1.71u {vdd} 1.72u {vdd} 1.73u {vdd} 1.74u {vdd} 1.75u {vdd} 1.76u {vdd} 1.77u {vdd} 1.78u {vdd} 1.79u {vdd} 1.80u {vdd} 1.81u {vdd} 1.82u {vdd} 1.83u {vdd} 1.84u {vdd} 1.85u {vdd} 1.86u {vdd} 1.87u {vdd} 1.88u {vdd} 1.89u {vdd} 1.90u {vdd} 1.91u {vdd} 1.92u {vdd} 1.93u {vdd} 1.94u {vdd} 1.95u {vdd} 1.96u {vdd} 1.97u {vdd} 1.98u {vdd} 1.99u {vdd} 2.00u {vdd} 2.01u {vdd} 2.02u {vdd} 2.03u {vdd} 2.04u {vdd} 2.05u {vdd} 2.06u {vdd} 2.07u {vdd} 2.08u {vdd} 2.09u {vdd} 2.10u {vdd} 2.11u {vdd} 2.12u {vdd} 2.13u {vdd} 2.14u {vdd} 2.15u {vdd} 2.16u {vdd} 2.17u {vdd} 2.18u {vdd} 2.19u {vdd} 2.20u {vdd} 2.21u {vdd} 2.22u {vdd} 2.23u {vdd} 2.24u {vdd} 2.25u {vdd} 2.26u {vdd} 2.27u {vdd} 2.28u {vdd} 2.29u {vdd} 2.30u {vdd} 2.31u {vdd} 2.32u {vdd} 2.33u {vdd} 2.34u {vdd} 2.35u {vdd} 2.36u {vdd} 2.37u {vdd} 2.38u {vdd} 2.39u {vdd} 2.40u {vdd} 2.41u {vdd} 2.42u {vdd} 2.43u {vdd} 2.44u {vdd} 2.45u {vdd} 2.46u {vdd} 2.47u {vdd} 2.48u {vdd} 2.49u {vdd} 2.50u {vdd} 2.51u {vdd} 2.52u {vdd} 2.53u {vdd} 2.54u {vdd} 2.55u {vdd} 2.56u {vdd} 2.57u {vdd} 2.58u {vdd} 2.59u {vdd} 2.60u {vdd} 2.61u {vdd} 2.62u {vdd} 2.63u {vdd} 2.64u {vdd} 2.65u {vdd} 2.66u {vdd} 2.67u {vdd} 2.68u {vdd} 2.69u {vdd} 2.70u {vdd} 2.71u {vdd} 2.72u {vdd} 2.73u {vdd} 2.74u {vdd} 2.75u {vdd} 2.76u {vdd} 2.77u {vdd} 2.78u {vdd} 2.79u {vdd} 2.80u {vdd} 2.81u {vdd} 2.82u {vdd} 2.83u {vdd} 2.84u {vdd} 2.85u {vdd} 2.86u {vdd} 2.87u {vdd} 2.88u {vdd} 2.89u {vdd} 2.90u {vdd})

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
set branches = ( @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp6.nsg13_lv_pmos[ids] @n.xdut.xbias.xmn8.nsg13_lv_nmos[ids] @n.xdut.xmain.xmp1.nsg13_lv_pmos[ids] @n.xdut.xmain.xmn1.nsg13_lv_nmos[ids] @n.xdut.xreplica.xmp.nsg13_lv_pmos[ids] @n.xdut.xaux.xmp1.nsg13_lv_pmos[ids] @n.xdut.xaux.xmn1.nsg13_lv_nmos[ids] @n.xdut.xservo.xmpr.nsg13_lv_pmos[ids] @n.xdut.xservo.xmpn.nsg13_lv_pmos[ids] @n.xdut.xservo.xmrf.nsg13_lv_pmos[ids] @n.xdut.xservo.xmfb.nsg13_lv_nmos[ids] @n.xdut.xservo.xmti.nsg13_lv_nmos[ids] @n.xdut.xservo.xmt.nsg13_lv_pmos[ids] @n.xdut.xservo.xma.nsg13_lv_pmos[ids] @n.xdut.xservo.xmb.nsg13_lv_pmos[ids] @n.xdut.xservo.xms.nsg13_lv_nmos[ids] i(vgmp) i(vgmn) )
* nodes behind megohm feeds and filters, and the servo integrator
set slownodes = ( xdut.xmain.gp xdut.xgm.gpi xdut.xgm.gr xdut.xaux.pg xdut.ref xdut.xservo.vbnl xdut.xservo.vrefl xdut.xservo.prefl xdut.xservo.nrefl xdut.xservo.vint xdut.vbpc xdut.vbp )

* CASES
* Matched first, then the threshold of the replica's input NMOS moved by plus and minus 6.7 mV, which
* asks the servo for about plus and minus 60 uA, three sigma of its steered current in the offset run
* at typ (sigma 20 uA over 30 samples).
* gm_aux is simulated from its layout, whose devices carry no schematic names, so the skew sits in
* dc_replica, where it moves ref and asks gm_aux for the same current. Each case runs from a reset,
* which drops the saves.
set overall = 0
set skewfigure = 1
foreach skew 0 0.0067 -0.0067
reset
save v(vdd) i(vdd) v(settle)
foreach b $branches
  save {$b}
end
foreach n $slownodes
  save v($n)
end
alter @n.xdut.xreplica.xmn.nsg13_lv_nmos[delvto] = $skew
set figure = 1

* FINAL CURRENTS
* Taken at the end of 5 ms of transient, because the gate and filter networks drift over hundreds of us
* and the end of a short transient would hide that drift. Newton fails on the whole circuit at some
* corners, so no operating point is used. A branch that still moves by 0.2% over the last ms gives no figure.
tran 0.1n 5m 0 0.25u uic
let vfinal = v(vdd)[length(time) - 1]
set longplot = $curplot
let nbranch = 0
foreach b $branches
  let nbranch = nbranch + 1
end
let finals = vector(nbranch)
let drift = vector(nbranch)
let longsettle = vector(nbranch)
let last = length(time) - 1
let k = 0
foreach b $branches
  let current = {$b}
  let finals[k] = current[last]
  meas tran earlier find {$b} at=4m
  let drift[k] = abs(earlier/finals[k] - 1)
  let late = time * (abs(current/finals[k] - 1) gt 0.02)
  let longsettle[k] = vecmax(late)*1e6 - 1
  let k = k + 1
end
let nodefinals = vector(20)
let j = 0
foreach n $slownodes
  let nodefinals[j] = v($n)[last]
  let j = j + 1
end
let final_supply = i(vdd)[last]
let core_final = finals[0]
let settle_final = v(settle)[last]
let worst_drift = vecmax(drift)
echo "at 5 ms: core $&core_final A, settle $&settle_final V, supply $&final_supply A, largest drift over the last ms $&worst_drift"
* A core left off would make every final value wrong, and so would a settle that never fell.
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

* RAMP
tran 1n 5u 0 2n uic
let halfvdd = {$longplot}.vfinal/2
meas tran tfall when v(settle)=halfvdd fall=last
let settle_fall_us = tfall*1e6
echo "case $skew: settle falls at $&settle_fall_us us"
let worst = 0
let lastpoint = length(time) - 1
let k = 0
foreach b $branches
  let current = {$b}
  let late = time * (abs(current/{$longplot}.finals[k] - 1) gt 0.02)
  let settle_branch = vecmax(late)*1e6 - 1
  * A branch still outside 2% at the end of this run takes its time from the 5 ms run.
  let enderror = abs(current[lastpoint]/{$longplot}.finals[k] - 1)
  if enderror gt 0.02
    let settle_branch = {$longplot}.longsettle[k]
  end
  let final_branch = {$longplot}.finals[k]
  echo "case $skew: branch $b final $&final_branch A, last outside 2% at 1 us + $&settle_branch us"
  if settle_branch gt worst
    let worst = settle_branch
  end
  let k = k + 1
end

* RELEASE BUDGET
* each slow node 0.1 us after the fall of settle, once the switches have opened, and 2 us after the
* ramp, against its value at 5 ms
let treleased = tfall + 0.1u
let j = 0
foreach n $slownodes
  meas tran atfall find v($n) at=treleased
  meas tran atend find v($n) at=3u
  let fall_mv = (atfall - {$longplot}.nodefinals[j])*1e3
  let end_mv = (atend - {$longplot}.nodefinals[j])*1e3
  echo "case $skew: release $n error $&fall_mv mV 0.1 us after the fall of settle, $&end_mv mV at 3 us"
  let j = j + 1
end

if $skew eq 0
  if $figure eq 1
    let settle_us = worst
    echo "settle_us = $&settle_us"
  end
else
  if $figure eq 0
    set skewfigure = 0
  else
    echo "case $skew: settle $&worst us"
    if worst gt $overall
      set overall = "$&worst"
    end
  end
end
end
if $skewfigure eq 1
  let skew_settle_us = $overall
  echo "skew_settle_us = $&skew_settle_us"
end
.endc
.end
