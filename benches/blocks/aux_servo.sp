tia_aux with servo, transimpedance and correction range
.include ../../cells/tia_aux.spice
.include ../../cells/servo.spice

.option method=gear reltol=1e-4
.param ioff=0 start=1

vdd vdd 0 {vdd}
Vaux vdd vdd_aux 0
Vservo vdd vdd_servo 0
Vcopy vdd vdd_copy 0

* BIAS FIXTURE
* ideal currents into reference diodes, standing in for bias_cgm
Ibn vdd vbn 10u
XDN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ibpc vbpc 0 10u
XDPC vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* settle falls at 1 us with a 10 ns edge
Vsettle settle 0 pwl(0 {vdd*start} 1u {vdd*start} 1.01u 0)

* INPUT CURRENTS
* offset current into sum, stepped in while settle is high
Ioff 0 sum pwl(0 0 0.2u 0 0.21u {ioff})
* 100 uA drawn out of sum, 1 ns edges
Ipulse sum 0 pulse(0 100u 5u 1n 1n 30n 10u) ac 1

* SOURCES AND LOADS
* gm_aux output: drain capacitance and output resistance, DC open
Csrc sum 0 2p
Rsrc sum srcac 100k
Cblock srcac 0 1u
Csrc_ref sum_ref 0 2p
Rsrc_ref sum_ref srcac_ref 100k
Cblock_ref srcac_ref 0 1u
Cload_p outp 0 1p
Cload_n outn 0 1p

* BLOCKS
Xaux sum outp outp vdd_aux 0 vbn vbpc settle tia_aux
Xcopy sum_ref outn outn vdd_copy 0 vbn vbpc settle tia_aux
Vcorr corr sum 0
Xservo outp outn corr vdd_servo 0 vbn settle settle 0 servo

.control
save v(outp) v(outn) v(sum) v(xservo.vint) i(vaux) i(vservo) i(vcorr)
tran 0.2n 5.1u 0 1n
meas tran vbase find v(outp) at=4.99u
meas tran vnbase find v(outn) at=4.99u
meas tran vtop max v(outp) from=5u to=5.032u
let step = vtop-vbase
let rt_pulse = step/100u/1k
let v10 = vbase+0.1*step
let v90 = vbase+0.9*step
meas tran t10 when v(outp)=v10 rise=1 from=5u
meas tran t90 when v(outp)=v90 rise=1 from=5u
let rise = (t90-t10)*1e9
meas tran iaux find i(vaux) at=4.99u
meas tran iservo find i(vservo) at=4.99u
let idd_aux = iaux*1e3
let idd_servo = iservo*1e3
let offset0 = (vbase-vnbase)*1e3
echo "rt_pulse_kohm = $&rt_pulse"
echo "rise_ns = $&rise"
echo "offset_mv = $&offset0"
echo "vout_v = $&vbase"
echo "idd_aux_ma = $&idd_aux"
echo "idd_servo_ma = $&idd_servo"

alterparam ioff=130u
reset
tran 0.2n 4.9u 0 5n
meas tran vpos find v(outp) at=4.89u
meas tran vnpos find v(outn) at=4.89u
meas tran icpos find i(vcorr) at=4.89u
let offset_pos = (vpos-vnpos)*1e3
let corr_pos = icpos*1e6
echo "offset_pos_mv = $&offset_pos"
echo "corr_pos_ua = $&corr_pos"

alterparam ioff=-130u
reset
tran 0.2n 4.9u 0 5n
meas tran vneg find v(outp) at=4.89u
meas tran vnneg find v(outn) at=4.89u
meas tran icneg find i(vcorr) at=4.89u
let offset_neg = (vneg-vnneg)*1e3
let corr_neg = icneg*1e6
echo "offset_neg_mv = $&offset_neg"
echo "corr_neg_ua = $&corr_neg"

* small-signal transimpedance with settle low
alterparam ioff=0
alterparam start=0
reset
ac dec 20 10k 1g
let zt = vm(outp)
meas ac zt1m find zt at=1meg
meas ac f3db when zt=0.707*zt1m fall=last
let rt = zt1m/1k
let tau = 1e9/(2*pi*f3db)
echo "rt_kohm = $&rt"
echo "tau_ns = $&tau"
.endc
.end
