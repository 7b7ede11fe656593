tia_aux loop gain
.include ../../cells/tia_aux.spice
.include ../../cells/servo.spice

vdd vdd 0 {vdd}

* BIAS FIXTURE
* ideal currents into reference diodes, standing in for bias_cgm
Ibpc vbpc 0 10u
XDPC vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ibn vdd vbn 10u
XDN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vsettle settle 0 {vdd*high}

* SOURCES AND LOADS
* gm_aux output: drain capacitance and output resistance, DC open
Csrc sum 0 2p
Rsrc sum srcac 100k
Cblock srcac 0 1u
Csrc_ref sum_ref 0 2p
Rsrc_ref sum_ref srcac_ref 100k
Cblock_ref srcac_ref 0 1u
Cload out 0 1p
Cload_n outn 0 1p

* BLOCKS AND BREAK
* out returns the loop, so the probe runs from out into fb
Xdut sum out fb vdd 0 vbn vbpc settle tia_aux
Xcopy sum_ref outn outn vdd 0 vbn vbpc settle tia_aux
Xservo out outn sum vdd 0 vbn settle settle 0 servo
.param vsw=1 high=0
Vi out fb dc 0 ac {vsw}
Ii 0 out dc 0 ac {1-vsw}

.control
op
echo "vsum = $&v(sum)"
echo "vout = $&v(out)"
let gm = @n.xdut.xmn1.nsg13_lv_nmos[gm]+@n.xdut.xmp1.nsg13_lv_pmos[gm]
let gm_ms = gm*1e3
echo "gm_ms = $&gm_ms"

* settle low
ac dec 40 10k 10g
let vx1 = v(out)
let ix1 = i(vi)
alterparam vsw=0
reset
ac dec 40 10k 10g
let vx2 = v(out)
let ix2 = i(vi)
let tloop = -1/(1-1/(2*(ac1.ix1*vx2-ac1.vx1*ix2)+ac1.vx1+ix2))
let mag = abs(tloop)
let ph = 180/pi*ph(tloop)
meas ac fc_normal when mag=1 fall=last
meas ac ph_normal find ph when mag=1 fall=last
let pm_normal = 180+ph_normal
echo "fc_hz = $&fc_normal"
echo "pm_deg = $&pm_normal"

* settle high, PMOS gate held at its local diode
alterparam high=1
alterparam vsw=1
reset
ac dec 40 10k 10g
let vx3 = v(out)
let ix3 = i(vi)
alterparam vsw=0
reset
ac dec 40 10k 10g
let vx4 = v(out)
let ix4 = i(vi)
let tloop = -1/(1-1/(2*(ac3.ix3*vx4-ac3.vx3*ix4)+ac3.vx3+ix4))
let mag = abs(tloop)
let ph = 180/pi*ph(tloop)
meas ac fc_settle when mag=1 fall=last
meas ac ph_settle find ph when mag=1 fall=last
let pm_settle = 180+ph_settle
echo "fc_hz_settle = $&fc_settle"
echo "pm_deg_settle = $&pm_settle"
.endc
.end
