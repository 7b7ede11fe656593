Precharge of the PMOS gates of tia_main and tia_aux with fixture bias
.include ../../cells/tia_main.spice
.include ../../cells/dc_replica.spice
.include ../../cells/tia_aux.spice

vdd vdd 0 {vdd}

* BIAS FIXTURE
* ideal currents into reference diodes, standing in for bias_cgm
Ibpc vbpc 0 10u
XDPC vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ibn vdd vbn 10u
XDN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SWITCH DRIVE
* high from the operating point, falls at 3.5 us in the transient, held by a parameter in the ac runs
.param high=1
vsettle settle 0 dc {vdd*high} pwl(0 {vdd} 3.5u {vdd} 3.502u 0)

* MAIN STAGE
* in free as in the whole circuit, shorted to the output while settle is high
xmain in outn outn vdd 0 vbn vbpc settle vbpm tia_main
xreplica ref vdd 0 vbpm vbpc dc_replica
cdet in 0 10p
* gate load of gm_aux estimated
cgm in 0 2p
cloadn outn 0 1p

* AUX STAGE
* sum as the gm_aux output, fed back through Rf2
xaux sum outp outp vdd 0 vbn vbpc settle tia_aux
csum sum 0 2p
cloadp outp 0 1p

* STEPS AND LOADS
* a current step on each signal node sets off the precharge loop, then a gate load of 0.5 uA,
* the coupling current at the release of the former diode, ends as its switch opens
istep_main 0 in dc 0 pwl(0 0 0.2u 0 0.201u 5u)
istep_aux 0 sum dc 0 pwl(0 0 0.2u 0 0.201u 2u)
iload_main xmain.gp 0 dc 0 pwl(0 0 2.5u 0 2.501u 0.5u 3.5u 0.5u 3.501u 0)
iload_aux xaux.pg 0 dc 0 pwl(0 0 2.5u 0 2.501u 0.5u 3.5u 0.5u 3.501u 0)

* LOOP PROBES
* Tian's injection across each gate stopper, opened in the ac runs
.param vsw=1 probe=0
vt_main vbpm xmain.sg dc 0 ac {probe*vsw}
it_main 0 vbpm dc 0 ac {probe*(1-vsw)}
vt_aux xaux.vbpm xaux.sg dc 0 ac {probe*vsw}
it_aux 0 xaux.vbpm dc 0 ac {probe*(1-vsw)}
* output impedance
.param zsw=0
iz_main 0 vbpm dc 0 ac {zsw}
iz_aux 0 xaux.vbpm dc 0 ac {zsw}

.option method=gear reltol=1e-4
.control

op
let vbpm_main = v(vbpm)
let vbpm_aux = v(xaux.vbpm)
let sn_main = v(xmain.sn)
let sn_aux = v(xaux.sn)
echo "op: vbpm main $&vbpm_main aux $&vbpm_aux, sn main $&sn_main aux $&sn_aux"
let ia_main = @n.xmain.xmnh.nsg13_lv_nmos[ids]
let id_main = @n.xmain.xmpd.nsg13_lv_pmos[ids]
let is_main = @n.xmain.xmps.nsg13_lv_pmos[ids]
echo "op main: helper $&ia_main diode $&id_main sense $&is_main"

* TRANSIENT
tran 0.5n 3.7u
meas tran gp0 find v(xmain.gp) at=0.19u
meas tran pg0 find v(xaux.pg) at=0.19u
meas tran gpend find v(xmain.gp) at=2.4u
meas tran pgend find v(xaux.pg) at=2.4u
let dgp = v(xmain.gp) - gpend
let dpg = v(xaux.pg) - pgend
meas tran gpkick find dgp at=0.21u
meas tran pgkick find dpg at=0.21u
let gpe = gpkick/exp(1)
let pge = pgkick/exp(1)
meas tran tgp when dgp=gpe cross=last from=0.21u to=2.4u
meas tran tpg when dpg=pge cross=last from=0.21u to=2.4u
let tau_gp_ns = (tgp - 0.201u)*1e9
let tau_pg_ns = (tpg - 0.201u)*1e9
meas tran vmain_loaded find v(vbpm) at=3.495u
meas tran vmain_free find v(vbpm) at=3.6u
meas tran vaux_loaded find v(xaux.vbpm) at=3.495u
meas tran vaux_free find v(xaux.vbpm) at=3.6u
let step_gp_mv = (vmain_free - vmain_loaded)*1e3
let step_pg_mv = (vaux_free - vaux_loaded)*1e3
* charge step of each switch and its dummies, read across its coupling capacitor, since in moves
* once tia_main's input is released
let vcgp = v(xmain.gp) - v(in)
let vcpg = v(xaux.pg) - v(sum)
meas tran gp_closed find vcgp at=3.495u
meas tran gp_open find vcgp at=3.6u
meas tran pg_closed find vcpg at=3.495u
meas tran pg_open find vcpg at=3.6u
let charge_gp_mv = (gp_open - gp_closed)*1e3
let charge_pg_mv = (pg_open - pg_closed)*1e3
set tau_gp = "$&tau_gp_ns"
set tau_pg = "$&tau_pg_ns"
set step_gp = "$&step_gp_mv"
set step_pg = "$&step_pg_mv"
set charge_gp = "$&charge_gp_mv"
set charge_pg = "$&charge_pg_mv"

* OUTPUT IMPEDANCE
* switch open, 2 MHz
alterparam high=0
alterparam zsw=1
reset
ac lin 1 2meg 2meg
let zout_gp_ohm = abs(v(vbpm))
let zout_pg_ohm = abs(v(xaux.vbpm))
set zout_gp = "$&zout_gp_ohm"
set zout_pg = "$&zout_pg_ohm"

* LOOP GAIN
alterparam zsw=0
alterparam probe=1
foreach state 1 0
alterparam high=$state
alterparam vsw=1
reset
alter @n.xmain.xrs.nr1[m] = 1e-9
alter @n.xaux.xrs.nr1[m] = 1e-9
ac dec 40 1k 2g
let vm1 = v(vbpm)
let im1 = i(vt_main)
let va1 = v(xaux.vbpm)
let ia1 = i(vt_aux)
set plot1 = $curplot
alterparam vsw=0
reset
alter @n.xmain.xrs.nr1[m] = 1e-9
alter @n.xaux.xrs.nr1[m] = 1e-9
ac dec 40 1k 2g
let vm2 = v(vbpm)
let im2 = i(vt_main)
let va2 = v(xaux.vbpm)
let ia2 = i(vt_aux)
let tmain = -1/(1-1/(2*({$plot1}.im1*vm2-{$plot1}.vm1*im2)+{$plot1}.vm1+im2))
let taux = -1/(1-1/(2*({$plot1}.ia1*va2-{$plot1}.va1*ia2)+{$plot1}.va1+ia2))
let magm = abs(tmain)
let phm = 180/pi*cph(tmain)
let maga = abs(taux)
let pha = 180/pi*cph(taux)
meas ac dcm find magm at=1k
meas ac dca find maga at=1k
meas ac fcm when magm=1 fall=last
meas ac fca when maga=1 fall=last
meas ac phcm find phm at=fcm
meas ac phca find pha at=fca
meas ac ph0m find phm at=1k
meas ac ph0a find pha at=1k
let pmm = 180 + phcm - ph0m
let pma = 180 + phca - ph0a
echo "state $state: main dc gain $&dcm phase $&ph0m fc $&fcm pm $&pmm, aux dc gain $&dca phase $&ph0a fc $&fca pm $&pma"
if $state eq 1
  set pm_gp_loaded = "$&pmm"
  set pm_pg_loaded = "$&pma"
else
  set pm_gp_unloaded = "$&pmm"
  set pm_pg_unloaded = "$&pma"
end
end

echo "tau_gp_ns = $tau_gp"
echo "tau_pg_ns = $tau_pg"
echo "step_gp_mv = $step_gp"
echo "step_pg_mv = $step_pg"
echo "charge_gp_mv = $charge_gp"
echo "charge_pg_mv = $charge_pg"
echo "zout_gp_ohm = $zout_gp"
echo "zout_pg_ohm = $zout_pg"
echo "pm_gp_loaded_deg = $pm_gp_loaded"
echo "pm_gp_unloaded_deg = $pm_gp_unloaded"
echo "pm_pg_loaded_deg = $pm_pg_loaded"
echo "pm_pg_unloaded_deg = $pm_pg_unloaded"
.endc
.end
