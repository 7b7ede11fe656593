onechannel-tia main TIA loop gain
.include ../cells/onechannel_tia.spice

vdd vdd 0 {vdd}

* DETECTOR AND LOADS
cdet in 0 10p
cloadp outp 0 1p
cloadn outn 0 1p

xdut in outp outn vdd 0 fbmain outp sum sum boost boost settle settle fast fast vdd 0 onechannel_core supply={vdd}
* break between the amplifier output and its feedback network
vinj fbmain outn dc 0 ac 0
iinj 0 outn dc 0 ac 0

.option method=gear reltol=1e-4 itl1=500
.control
* A step of 0 turns off ngspice's transient fallback, so the operating point is a plain one from the
* IP's nodesets, and a failed op aborts the run and prints no figure.
optran 1 1 1 0 10u 0
op
let idle_supply = -i(vdd)
echo "operating point supply $&idle_supply A"
set opok = 0
if idle_supply gt 1e-3
  set opok = 1
end

* NORMAL MODE
alter iinj acmag=0
alter vinj acmag=1
ac dec 20 10 10g
let tv = -v(outn)/v(fbmain)
set vplot = $curplot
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
let pm_deg = 180 + phase_at_fc
let fc_hz = fc
if $opok eq 1
  echo "pm_deg = $&pm_deg"
else
  echo "operating point has the bias core off, no figure"
end
echo "fc_hz = $&fc_hz"
.endc
.end
