onechannel-tia through a supply dip to 0.6 V and a 50 us supply ramp, with steps of up to 0.1 us
.include ../cells/onechannel_tia.spice

* SUPPLY
* Each case sets its own waveform by alter in the control section.
vdd vdd 0 pwl(0 0 1u {vdd})
.csparam vfinal={vdd}

* DETECTOR, IDLE
idet 0 in 0
cdet in 0 10p

xdut in outp outn vdd 0 onechannel_tia

* ADC LOAD
cloadp outp 0 1p
cloadn outn 0 1p

.option method=gear reltol=1e-4 itl1=500
.control
save v(vdd) v(xdut.settle) i(vdd)

* DIP
* 1 us ramp, 100 us steady, 1 us fall to 0.6 V, 2 us low, 1 us rise, and 100 us after.
alter @vdd[pwl] = [ 0 0 1e-6 $&vfinal 101e-6 $&vfinal 102e-6 0.6 104e-6 0.6 105e-6 $&vfinal ]
tran 10n 205u 0 0.1u
let last = length(time) - 1
let halfvdd = vfinal / 2
let dip_end_reached = 0
if time[last] ge 204.999e-6
  let dip_end_reached = 1
end
echo "dip_end_reached = $&dip_end_reached"
let dip_idd_ma = -i(vdd)[last] * 1e3
echo "dip_idd_ma = $&dip_idd_ma"

* settle counts as re-armed once it stands above half the supply at that instant
let settle_rel = v(xdut.settle) - v(vdd) / 2
let after_dip = time ge 101e-6
let dip_rearmed = 0
if vecmax(settle_rel * after_dip) gt 0
  let dip_rearmed = 1
end
echo "dip_rearmed = $&dip_rearmed"
if dip_rearmed > 0
  if v(xdut.settle)[last] lt halfvdd
    meas tran dip_fall_s when v(xdut.settle)=halfvdd fall=last
    let settle_after_dip_us = dip_fall_s * 1e6 - 105
    echo "settle_after_dip_us = $&settle_after_dip_us"
  else
    echo "dip: settle still high at the end of the run"
  end
end

* 50 US RAMP
alter @vdd[pwl] = [ 0 0 50e-6 $&vfinal ]
tran 10n 150u 0 0.1u
let last = length(time) - 1
let halfvdd = vfinal / 2
let ramp50_end_reached = 0
if time[last] ge 149.999e-6
  let ramp50_end_reached = 1
end
echo "ramp50_end_reached = $&ramp50_end_reached"
let ramp50_idd_ma = -i(vdd)[last] * 1e3
echo "ramp50_idd_ma = $&ramp50_idd_ma"
if v(xdut.settle)[last] lt halfvdd
  meas tran ramp50_fall_s when v(xdut.settle)=halfvdd fall=last
  let settle_after_ramp50_us = ramp50_fall_s * 1e6 - 50
  echo "settle_after_ramp50_us = $&settle_after_ramp50_us"
else
  echo "ramp50: settle still high at the end of the run"
end
.endc
.end
