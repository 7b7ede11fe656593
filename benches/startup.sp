onechannel-tia start-up on a 1 us supply ramp, matched and with the replica skewed by plus and minus 3 sigma
.include ../cells/onechannel_tia.spice

* SUPPLY
* A ramp of tramp, 1 us. The points every 10 ns from 0.4 to 1.9 us after the ramp
* change nothing but hold the steps of the long run short while settle falls, where steps of up to
* 0.25 us stopped on too small a timestep at node in.
.param tramp=1u
vdd vdd 0 pwl(0 0 {tramp} {vdd} {tramp+0.40u} {vdd} {tramp+0.41u} {vdd} {tramp+0.42u} {vdd} {tramp+0.43u} {vdd} {tramp+0.44u} {vdd} {tramp+0.45u} {vdd} {tramp+0.46u} {vdd} {tramp+0.47u} {vdd} {tramp+0.48u} {vdd} {tramp+0.49u} {vdd} {tramp+0.50u} {vdd} {tramp+0.51u} {vdd} {tramp+0.52u} {vdd} {tramp+0.53u} {vdd} {tramp+0.54u} {vdd} {tramp+0.55u} {vdd} {tramp+0.56u} {vdd} {tramp+0.57u} {vdd} {tramp+0.58u} {vdd} {tramp+0.59u} {vdd} {tramp+0.60u} {vdd} {tramp+0.61u} {vdd} {tramp+0.62u} {vdd} {tramp+0.63u} {vdd} {tramp+0.64u} {vdd} {tramp+0.65u} {vdd} {tramp+0.66u} {vdd} {tramp+0.67u} {vdd} {tramp+0.68u} {vdd} {tramp+0.69u} {vdd} {tramp+0.70u} {vdd} {tramp+0.71u} {vdd} {tramp+0.72u} {vdd} {tramp+0.73u} {vdd} {tramp+0.74u} {vdd} {tramp+0.75u} {vdd} {tramp+0.76u} {vdd} {tramp+0.77u} {vdd} {tramp+0.78u} {vdd} {tramp+0.79u} {vdd} {tramp+0.80u} {vdd} {tramp+0.81u} {vdd} {tramp+0.82u} {vdd} {tramp+0.83u} {vdd} {tramp+0.84u} {vdd} {tramp+0.85u} {vdd} {tramp+0.86u} {vdd} {tramp+0.87u} {vdd} {tramp+0.88u} {vdd} {tramp+0.89u} {vdd} {tramp+0.90u} {vdd} {tramp+0.91u} {vdd} {tramp+0.92u} {vdd} {tramp+0.93u} {vdd} {tramp+0.94u} {vdd} {tramp+0.95u} {vdd} {tramp+0.96u} {vdd} {tramp+0.97u} {vdd} {tramp+0.98u} {vdd} {tramp+0.99u} {vdd} {tramp+1.00u} {vdd} {tramp+1.01u} {vdd} {tramp+1.02u} {vdd} {tramp+1.03u} {vdd} {tramp+1.04u} {vdd} {tramp+1.05u} {vdd} {tramp+1.06u} {vdd} {tramp+1.07u} {vdd} {tramp+1.08u} {vdd} {tramp+1.09u} {vdd} {tramp+1.10u} {vdd} {tramp+1.11u} {vdd} {tramp+1.12u} {vdd} {tramp+1.13u} {vdd} {tramp+1.14u} {vdd} {tramp+1.15u} {vdd} {tramp+1.16u} {vdd} {tramp+1.17u} {vdd} {tramp+1.18u} {vdd} {tramp+1.19u} {vdd} {tramp+1.20u} {vdd} {tramp+1.21u} {vdd} {tramp+1.22u} {vdd} {tramp+1.23u} {vdd} {tramp+1.24u} {vdd} {tramp+1.25u} {vdd} {tramp+1.26u} {vdd} {tramp+1.27u} {vdd} {tramp+1.28u} {vdd} {tramp+1.29u} {vdd} {tramp+1.30u} {vdd} {tramp+1.31u} {vdd} {tramp+1.32u} {vdd} {tramp+1.33u} {vdd} {tramp+1.34u} {vdd} {tramp+1.35u} {vdd} {tramp+1.36u} {vdd} {tramp+1.37u} {vdd} {tramp+1.38u} {vdd} {tramp+1.39u} {vdd} {tramp+1.40u} {vdd} {tramp+1.41u} {vdd} {tramp+1.42u} {vdd} {tramp+1.43u} {vdd} {tramp+1.44u} {vdd} {tramp+1.45u} {vdd} {tramp+1.46u} {vdd} {tramp+1.47u} {vdd} {tramp+1.48u} {vdd} {tramp+1.49u} {vdd} {tramp+1.50u} {vdd} {tramp+1.51u} {vdd} {tramp+1.52u} {vdd} {tramp+1.53u} {vdd} {tramp+1.54u} {vdd} {tramp+1.55u} {vdd} {tramp+1.56u} {vdd} {tramp+1.57u} {vdd} {tramp+1.58u} {vdd} {tramp+1.59u} {vdd} {tramp+1.60u} {vdd} {tramp+1.61u} {vdd} {tramp+1.62u} {vdd} {tramp+1.63u} {vdd} {tramp+1.64u} {vdd} {tramp+1.65u} {vdd} {tramp+1.66u} {vdd} {tramp+1.67u} {vdd} {tramp+1.68u} {vdd} {tramp+1.69u} {vdd} {tramp+1.70u} {vdd} {tramp+1.71u} {vdd} {tramp+1.72u} {vdd} {tramp+1.73u} {vdd} {tramp+1.74u} {vdd} {tramp+1.75u} {vdd} {tramp+1.76u} {vdd} {tramp+1.77u} {vdd} {tramp+1.78u} {vdd} {tramp+1.79u} {vdd} {tramp+1.80u} {vdd} {tramp+1.81u} {vdd} {tramp+1.82u} {vdd} {tramp+1.83u} {vdd} {tramp+1.84u} {vdd} {tramp+1.85u} {vdd} {tramp+1.86u} {vdd} {tramp+1.87u} {vdd} {tramp+1.88u} {vdd} {tramp+1.89u} {vdd} {tramp+1.90u} {vdd})

* RELEASE BUDGET
.include release_budget.inc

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
* nodes behind megohm feeds and filters, and the servo integrator; the budget's nodes first, in the
* order of the release budget, where in stands for in against ref
set slownodes = ( in xdut.xgm.gpi xdut.xmain.gp xdut.xaux.pg xdut.xservo.vint xdut.xservo.vbnl xdut.xservo.vrefl xdut.xservo.prefl xdut.xservo.nrefl xdut.ref xdut.xgm.gr xdut.vbpc xdut.vbp xdut.vbn xdut.vbpm xdut.xaux.vbpm )
set budgetnodes = 9

* each node's sensitivity in uA per mV and its share in mV, from the include
let sens = vector(9)
let share = vector(9)
let sens[0] = sens_inref
let sens[1] = sens_gpi
let sens[2] = sens_gp
let sens[3] = sens_pg
let sens[4] = sens_vint
let sens[5] = sens_vbnl
let sens[6] = sens_vrefl
let sens[7] = sens_prefl
let sens[8] = sens_nrefl
let share[0] = share_inref
let share[1] = share_gpi
let share[2] = share_gp
let share[3] = share_pg
let share[4] = share_vint
let share[5] = share_vbnl
let share[6] = share_vrefl
let share[7] = share_prefl
let share[8] = share_nrefl
let band = release_band_ua
set budgetplot = $curplot

* CASES
* Matched first, then the threshold of the replica's input NMOS moved by plus and minus 5.8 mV, which
* asks the servo for about plus and minus 52 uA, three sigma of its steered current in the offset run
* at typ (sigma 17.3 uA over 30 samples), at 8.9 uA per mV of the replica's threshold.
* gm_aux is simulated from its layout, whose devices carry no schematic names, so the skew sits in
* dc_replica, where it moves ref and asks gm_aux for the same current. Each case runs from a reset,
* which drops the saves.
set overall = 0
set skewfigure = 1
foreach skew 0 0.0058 -0.0058
reset
save v(vdd) i(vdd) v(settle) v(fast)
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
meas tran tfast when v(fast)=halfvdd fall=last
let settle_fall_us = tfall*1e6
let fast_fall_us = tfast*1e6
echo "case $skew: settle falls at $&settle_fall_us us, fast at $&fast_fall_us us"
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
* Each slow node 0.1 us after its release, once the switches have opened, and 2 us after the ramp,
* against its value at 5 ms. Gates and filters are released when settle falls, tia_aux's gate pg and
* vint when fast falls.
* A node's part of the band is its sensitivity times its error; the parts add.
let spent_release = 0
let spent_end = 0
let j = 0
foreach n $slownodes
  if j lt $budgetnodes
    if j ge 3
      let treleased = tfast + 0.1u
    else
      let treleased = tfall + 0.1u
    end
  else
    let treleased = tfall + 0.1u
  end
  meas tran atrelease find v($n) at=treleased
  meas tran atend find v($n) at=3u
  let release_mv = (atrelease - {$longplot}.nodefinals[j])*1e3
  let end_mv = (atend - {$longplot}.nodefinals[j])*1e3
  if j eq 0
    * in against ref, ref being the tenth node
    meas tran refrelease find v(xdut.ref) at=treleased
    meas tran refend find v(xdut.ref) at=3u
    let release_mv = release_mv - (refrelease - {$longplot}.nodefinals[9])*1e3
    let end_mv = end_mv - (refend - {$longplot}.nodefinals[9])*1e3
  end
  if j lt $budgetnodes
    let node_sens = {$budgetplot}.sens[j]
    let node_share = {$budgetplot}.share[j]
    let spent_release = spent_release + node_sens*abs(release_mv)
    let spent_end = spent_end + node_sens*abs(end_mv)
    echo "case $skew: release $n error $&release_mv mV 0.1 us after its release, $&end_mv mV at 3 us, share $&node_share mV at $&node_sens uA per mV"
  else
    echo "case $skew: release $n error $&release_mv mV 0.1 us after the fall of settle, $&end_mv mV at 3 us, no share"
  end
  let j = j + 1
end
let band_ua = {$budgetplot}.band
echo "case $skew: release budget, sum of the parts $&spent_release uA 0.1 us after release and $&spent_end uA at 3 us, against a band of $&band_ua uA"
* The sum takes each part with its worst sign and counts gp's error twice, through gp and through in,
* so it bounds the steered branches from above. Their own errors at the same times stand beside it.
let tfastlate = tfast + 0.1u
meas tran arelease find @n.xdut.xservo.xma.nsg13_lv_pmos[ids] at=tfastlate
meas tran aend find @n.xdut.xservo.xma.nsg13_lv_pmos[ids] at=3u
meas tran brelease find @n.xdut.xservo.xmb.nsg13_lv_pmos[ids] at=tfastlate
meas tran bend find @n.xdut.xservo.xmb.nsg13_lv_pmos[ids] at=3u
let a_release_ua = (arelease - {$longplot}.finals[15])*1e6
let a_end_ua = (aend - {$longplot}.finals[15])*1e6
let b_release_ua = (brelease - {$longplot}.finals[16])*1e6
let b_end_ua = (bend - {$longplot}.finals[16])*1e6
let a_band_ua = 0.02*abs({$longplot}.finals[15])*1e6
let b_band_ua = 0.02*abs({$longplot}.finals[16])*1e6
echo "case $skew: steered branch XMA off by $&a_release_ua uA 0.1 us after fast falls and $&a_end_ua uA at 3 us, 2% is $&a_band_ua uA"
echo "case $skew: steered branch XMB off by $&b_release_ua uA 0.1 us after fast falls and $&b_end_ua uA at 3 us, 2% is $&b_band_ua uA"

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
