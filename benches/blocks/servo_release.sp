servo release: filtered references and integrator through the fall of settle and of fast
.include ../../cells/tia_aux.spice
.include ../../cells/servo.spice

* SUPPLY
vdd vdd 0 pwl(0 0 1u {vdd})
* servo supply current
vservo vdd vdds 0

* BIAS FIXTURE
* ideal currents into reference diodes, standing in for bias_cgm
* vbp at 32 times the density of bias_cgm's diode, as its helper copy holds it while settle is high.
* At 10 uA the 40 pF of tia_aux gates kept outp and outn drifting for microseconds.
Ibp vbp 0 320u
XDP vbp vbp vdd vdd sg13_lv_pmos w=320u l=1u ng=32 as=61.2p ad=54.4p ps=372.2u pd=340.8u
Ibn vdd vbn 10u
XDN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ibpc vbpc 0 10u
XDPC vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SEQUENCE
* settle falls at 2.1 us, as from bias_cgm at typ, and fast 0.3 us later, with 2 ns edges through the drive of bias_cgm's inverters
vsettle settlesrc 0 pwl(0 0 1u {vdd} 2.1u {vdd} 2.102u 0)
rsettle settlesrc settle 2k
vfast fastsrc 0 pwl(0 0 1u {vdd} 2.4u {vdd} 2.402u 0)
rfast fastsrc fast 4k

* SOURCES AND LOADS
* gm_aux output: its DC current into sum and its drain capacitance
Igm 0 sum 10u
Csrc sum 0 2p
Csrc_ref sum_ref 0 2p
Cload_p outp 0 1p
Cload_n outn 0 1p

* BLOCKS
* tia_aux stays in its settle state, so that only the servo's own nodes move
Xaux sum outp outp vdd 0 vbp vbpc vdd tia_aux
Xcopy sum_ref outn outn vdd 0 vbp vbpc vdd tia_aux
Xservo outp outn sum vdds 0 vbn settle fast 0 servo

.option method=gear reltol=1e-4 itl1=500 itl4=100
.control
set lines = ( vbnl vrefl prefl nrefl vint )
save v(vdd) i(vservo) v(vbn) v(xservo.vref) v(xservo.pref) v(xservo.nref) v(outp) v(outn) @n.xservo.xma.nsg13_lv_pmos[ids] @n.xservo.xmb.nsg13_lv_pmos[ids]
foreach n $lines
  save v(xservo.$n)
end

* FINAL VALUES
* after 300 us, many time constants of the slowest filter
tran 0.1n 300u 0 0.25u uic
set longplot = $curplot
let last = length(time) - 1
let finals = vector(5)
let j = 0
foreach n $lines
  let finals[j] = v(xservo.$n)[last]
  let j = j + 1
end
let final_corr = @n.xservo.xma.nsg13_lv_pmos[ids][last]
let final_dump = @n.xservo.xmb.nsg13_lv_pmos[ids][last]
let servo_supply_ua = i(vservo)[last]*1e6
let sources = vector(4)
let sources[0] = v(vbn)[last]
let sources[1] = v(xservo.vref)[last]
let sources[2] = v(xservo.pref)[last]
let sources[3] = v(xservo.nref)[last]
let drop_vbnl = (v(xservo.vbnl)[last] - v(vbn)[last])*1e3
let drop_vrefl = (v(xservo.vrefl)[last] - v(xservo.vref)[last])*1e3
let drop_prefl = (v(xservo.prefl)[last] - v(xservo.pref)[last])*1e3
let drop_nrefl = (v(xservo.nrefl)[last] - v(xservo.nref)[last])*1e3
let final_diff_mv = (v(outp)[last] - v(outn)[last])*1e3
echo "final: corr branch $&final_corr A, dump branch $&final_dump A, outp - outn $&final_diff_mv mV"
echo "servo_supply_ua = $&servo_supply_ua"
echo "gate current drop: vbnl $&drop_vbnl, vrefl $&drop_vrefl, prefl $&drop_prefl, nrefl $&drop_nrefl mV"

* RELEASE
tran 0.5n 6u 0 2n uic
let j = 0
foreach n $lines
  meas tran atbefore find v(xservo.$n) at=2.09u
  meas tran atsettle find v(xservo.$n) at=2.2u
  meas tran atfast find v(xservo.$n) at=2.5u
  meas tran atthree find v(xservo.$n) at=3u
  meas tran atsix find v(xservo.$n) at=6u
  let e0 = (atbefore - {$longplot}.finals[j])*1e3
  let e1 = (atsettle - {$longplot}.finals[j])*1e3
  let e2 = (atfast - {$longplot}.finals[j])*1e3
  let e3 = (atthree - {$longplot}.finals[j])*1e3
  let e4 = (atsix - {$longplot}.finals[j])*1e3
  echo "release $n error $&e0 mV before settle falls, $&e1 mV 0.1 us after settle, $&e2 mV 0.1 us after fast, $&e3 mV at 3 us, $&e4 mV at 6 us"
  let j = j + 1
end
let diff = v(outp) - v(outn)
meas tran diff_fast find diff at=2.39u
meas tran diff_three find diff at=3u
let diff_fast_mv = diff_fast*1e3
let diff_three_mv = diff_three*1e3
echo "outp - outn $&diff_fast_mv mV in fast mode, $&diff_three_mv mV at 3 us"
meas tran vint_before find v(xservo.vint) at=2.39u
meas tran vint_after find v(xservo.vint) at=2.5u
let vint_step = (vint_after - vint_before)*1e3
echo "vint moves $&vint_step mV from 10 ns before to 0.1 us after the fall of fast"
* SOURCES
* each line's source before the fall of settle, against its final value
meas tran vbn_before find v(vbn) at=2.09u
meas tran vref_before find v(xservo.vref) at=2.09u
meas tran pref_before find v(xservo.pref) at=2.09u
meas tran nref_before find v(xservo.nref) at=2.09u
let e_vbn = (vbn_before - {$longplot}.sources[0])*1e3
let e_vref = (vref_before - {$longplot}.sources[1])*1e3
let e_pref = (pref_before - {$longplot}.sources[2])*1e3
let e_nref = (nref_before - {$longplot}.sources[3])*1e3
echo "sources before settle falls: vbn $&e_vbn, vref $&e_vref, pref $&e_pref, nref $&e_nref mV"
meas tran corr_fast find @n.xservo.xma.nsg13_lv_pmos[ids] at=2.5u
meas tran corr_three find @n.xservo.xma.nsg13_lv_pmos[ids] at=3u
let ecorr_fast = (corr_fast - {$longplot}.final_corr)*1e6
let ecorr_three = (corr_three - {$longplot}.final_corr)*1e6
echo "corr branch error $&ecorr_fast uA 0.1 us after fast, $&ecorr_three uA at 3 us"
.endc
.end
