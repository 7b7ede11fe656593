onechannel-tia servo loop gain in fast mode, settle held high
.include ../cells/onechannel_tia.spice

vdd vdd 0 {vdd}

* DETECTOR AND LOADS
cdet in 0 10p
cloadp outp 0 1p
cloadn outn 0 1p

* boost low, as the fast mode acquires after boost has fallen and released the integrator's preset
xdut in outp outn vdd 0 outn outp sum corr boostout 0 settleout vdd fastout vdd vdd 0 onechannel_core
cboostout boostout 0 10f
csettleout settleout 0 10f
cfastout fastout 0 10f
* break between the servo correction output and the summing node
vinj sum corr dc 0 ac 0
iinj 0 corr dc 0 ac 0

.option method=gear reltol=1e-4 itl1=500
.control
* Newton with gmin stepping fails on the whole circuit at some corners, and the default transient
* fallback of 10 us with 100 ns steps has left the bias core off. The fallback here is 10 us with 2 ns
* steps from a 1 us ramp, as the chip starts. Its gate networks then hold a few mV of the drift that
* the startup bench reports, which moves no small-signal figure.
optran 1 1 0 2n 10u 1u
op
let idle_supply = -i(vdd)
echo "operating point supply $&idle_supply A"
set opok = 0
if idle_supply gt 1e-3
  set opok = 1
end
* Each analysis after the first starts from a reset, because an op that follows a transient operating point
* otherwise returns every node at zero. A reset also drops the optran setting.

* FAST MODE
reset
optran 1 1 0 2n 10u 1u
alter iinj acmag=0
alter vinj acmag=1
ac dec 20 10 10g
let tv = -v(corr)/v(sum)
set vplot = $curplot
reset
optran 1 1 0 2n 10u 1u
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g
let ti = -(1 + i(vinj))/i(vinj)
let tvr = {$vplot}.tv
let loop = (tvr*ti - 1)/(tvr + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac fc when loopmag=1 fall=last
meas ac phase_at_fc find loopphase at=fc
meas ac dc_gain find loopmag at=10
let pm_fast_deg = 180 + phase_at_fc
let fc_fast_hz = fc
echo "pm_fast_deg = $&pm_fast_deg"
echo "fc_fast_hz = $&fc_fast_hz"

if $opok eq 1
  echo "pm_deg = $&pm_fast_deg"
else
  echo "operating point has the bias core off, no figure"
end
.endc
.end
