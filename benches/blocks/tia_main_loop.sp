tia_main loop gain with fixture bias
.include ../../cells/tia_main.spice
vdd vdd 0 {vdd}

* FIXTURE BIAS
* ideal references into diodes of the bias interface sizes, for this block testbench only
ibn vdd vbn 10u
XMBN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vbpc vbpc 0 {vdd-0.75}
vsettle settle 0 0

* DETECTOR AND LOADS
cdet in 0 10p
* gate load of gm_aux and dc_replica estimated
cgm in 0 3p
cload outn 0 1p

xdut in outn fbmain vdd 0 vbn vbpc settle vbpm tia_main
* break between the amplifier output and its feedback network
vinj fbmain outn dc 0 ac 0
iinj 0 outn dc 0 ac 0

.option method=gear reltol=1e-4
.control
* NORMAL MODE
alter iinj acmag=0
alter vinj acmag=1
ac dec 20 10 10g
let tv = -v(outn)/v(fbmain)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g
let ti = -(1 + i(vinj))/i(vinj)
let tvr = ac1.tv
let loop = (tvr*ti - 1)/(tvr + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac fc when loopmag=1 fall=1
meas ac phase_at_fc find loopphase at=fc
meas ac dc_gain find loopmag at=10
let pm_deg = 180 + phase_at_fc
let fc_hz = fc
echo "pm_deg = $&pm_deg"
echo "fc_hz = $&fc_hz"
.endc
.end
