gm_aux transconductance from a real source, with tia_aux as its load
.include ../../cells/gm_aux.spice
.include ../../cells/tia_aux.spice

vdd vdd 0 {vdd}
Vmeas vdd vdut 0

* BIAS FIXTURE
* ideal currents into reference diodes, standing in for bias_cgm
Ibp vbp 0 10u
XMFP vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Ibpc vbpc 0 10u
XMFPC vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Ibn vdd vbn 10u
XMFN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vsettle settle 0 dc 0

* INPUT LEVEL
* a diode of the main input size at the main input current
Ilevel vdd level 310u
XMFL level level 0 0 sg13_lv_nmos w=100u l=0.5u ng=10 ad=19p as=22p pd=104u ps=124u

* SOURCES
* in through the main amplifier's closed-loop input resistance with the detector capacitance
Vin src level dc 0 ac 0
Rsrc src in 1k
Cdet in 0 10p
* ref through the replica's filter
Vref refsrc level dc 0 ac 0
Rref refsrc ref 1meg
Cref ref 0 2.7p

XDUT in ref sum vdut 0 vbp settle settle gm_aux

* LOAD
* tia_aux holds sum at its input level, and the ammeter gives the current drawn from sum
Vsum sumload sum 0
Xload sumload outp outp vdd 0 vbn vbpc settle tia_aux
Cload outp 0 1p

.control
op
let idc_ua = 1e6*i(vsum)
let idd_ma = 1e3*i(vmeas)
let level_v = v(level)
let sum_v = v(sum)
let r_minus_sum_mv = 1e3*(v(xdut.r) - v(sum))
let gate_in_mv = 1e3*(v(xdut.gpi) - v(xdut.gr))
let gr_v = v(xdut.gr)
echo "idc_ua = $&idc_ua"
echo "idd_ma = $&idd_ma"
echo "level_v = $&level_v"
echo "sum_v = $&sum_v"
echo "r_minus_sum_mv = $&r_minus_sum_mv"
echo "gate_in_mv = $&gate_in_mv"
echo "gr_v = $&gr_v"

* in alone, at 1 MHz
alter vin acmag = 1
ac lin 1 1meg 1meg
let gm_ms = 1e3*real(i(vsum)/v(in))
let cin_pf = 1e12*imag((v(src) - v(in))/1k/v(in))/(2*pi*1e6) - 10
echo "gm_ms = $&gm_ms"
echo "cin_pf = $&cin_pf"
.endc
.end
