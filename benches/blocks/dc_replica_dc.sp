dc_replica level against the main input level, and settling of ref
.include ../../cells/dc_replica.spice
.include ../../cells/gm_aux.spice
.include ../../cells/tia_main.spice
.option method=gear reltol=1e-4

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vmeas vdd vdut 0

* BIAS FIXTURE
* ideal currents into reference diodes until bias_cgm is in place
Ibp vbp 0 dc 10u pwl(0 0 1u 10u)
XMFP vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
Ibn vdd vbn dc 10u pwl(0 0 1u 10u)
XMFN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Ibpc vbpc 0 dc 10u pwl(0 0 1u 10u)
XMFPC vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* boost falls 0.5 us before settle, and settle 0.5 us after vdd passes 1.0 V
Vboost boost 0 dc 0 pwl(0 0 1u {vdd} 0.85u {vdd} 0.86u 0)
Vsettle settle 0 dc 0 pwl(0 0 1u {vdd} 1.35u {vdd} 1.36u 0)

* MAIN INPUT LEVEL
* tia_main on the same fixture, with its loop closed and the detector and output loads
XMAIN level outn outn vdd 0 vbn vbpc settle vbpm tia_main
Cdet level 0 10p
Cout outn 0 1p

* LOAD
* gm_aux with its in half on the main level and sum held there
Esum sum 0 level 0 1
XLOAD level ref sum vdd 0 vbp boost settle gm_aux

XDUT ref vdut 0 vbpm vbpc dc_replica

.control
op
let vref_v = v(ref)
let vmain_v = v(level)
let dv_mv = 1e3*(v(ref) - v(level))
let idd_ua = 1e6*i(vmeas)
echo "vref_v = $&vref_v"
echo "vmain_v = $&vmain_v"
echo "dv_mv = $&dv_mv"
echo "idd_ua = $&idd_ua"
print v(vbpc) v(vbpm) v(xdut.pd) v(outn)

* settling of ref after settle falls, against its operating point
set vfinal = $&vref_v
tran 10n 100u uic
let err = abs(v(ref) - $vfinal)
let outside = time * (err gt 1m)
let settle_us = 1e6*(vecmax(outside) - 1.36e-6)
let jump_mv = 1e3*(v(ref)[length(time)-1] - $vfinal)
echo "settle_us = $&settle_us"
echo "ref_end_mv = $&jump_mv"
.endc
.end
