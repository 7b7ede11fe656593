bias_cgm start-up on a 1 us supply ramp
.include ../../cells/bias_cgm.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 1u {vdd})
vload vddl 0 pwl(0 0 1u {vdd})
xdut vdd 0 vbp vbpc vbn boost settle fast bias_cgm

* MIRROR LOADS
vmeasn sinkn 0 {vdd/2}
XMLN sinkn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmeasp sourcep 0 {vdd/2}
XMCP sourcep vbpc tailp vddl sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMLP tailp vbp vddl vddl sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* REGULATOR TAILS ON VBP
* As in gm_aux, an 8 uA tail and a 16x tail that its switch joins while boost is high.
vmeasr sourcer 0 {vdd/2}
XMAT tailr vbp vddl vddl sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMAR sourcer 0 tailr vddl sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=21.36u ps=42.72u
XMAT2 tailb vbp vddl vddl sg13_lv_pmos w=120u l=1u ng=15 ad=20.4p as=23.8p pd=124.1u ps=144.6u
XMATS tailr boostb tailb vddl sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMBN boostb boost 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBP boostb boost vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* GATE LOADS
* Kit MOS gates at about 10.8 fF/um^2 in inversion. 5 pF on vbn for the local gate diodes, 2 pF on
* the cascode line, 3 pF of switch gates on settle and 1 pF each on boost and fast.
XGN1 0 vbn 0 0 sg13_lv_nmos w=50u l=9.3u ng=5 ad=6.8p as=10.2p pd=41.36u ps=62.04u
XGPC vddl vbpc vddl vddl sg13_lv_pmos w=20u l=9.3u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XGSN 0 settle 0 0 sg13_lv_nmos w=15u l=9.3u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u
XGSP vddl settle vddl vddl sg13_lv_pmos w=15u l=9.3u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u
XGBN 0 boost 0 0 sg13_lv_nmos w=5u l=9.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XGBP vddl boost vddl vddl sg13_lv_pmos w=5u l=9.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XGFN 0 fast 0 0 sg13_lv_nmos w=5u l=9.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XGFP vddl fast vddl vddl sg13_lv_pmos w=5u l=9.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

.option method=gear reltol=1e-4
.control
save v(vdd) v(boost) v(settle) v(fast) v(xdut.armed) i(vmeasn) i(vmeasp) i(vmeasr) i(vdd) @n.xdut.xmn1.nsg13_lv_nmos[ids]
tran 2n 10u 0 5n

* SEQUENCE EDGES
* A failed meas keeps the value that its name held before, so each starts at -1.
let last = length(v(vdd)) - 1
let halfvdd = v(vdd)[last] / 2
let boost_fall_s = -1
let settle_fall_s = -1
let settle_fall_first_s = -1
let fast_fall_s = -1
let trip_s = -1
meas tran boost_fall_s when v(boost)=halfvdd fall=last
meas tran settle_fall_s when v(settle)=halfvdd fall=last
meas tran settle_fall_first_s when v(settle)=halfvdd fall=1
meas tran fast_fall_s when v(fast)=halfvdd fall=last
* armed rises to vdd, not to the final supply, when the detector trips
let armed_rel = v(xdut.armed) - v(vdd) / 2
meas tran trip_s when armed_rel=0 rise=last
let boost_end_v = v(boost)[last]
let settle_end_v = v(settle)[last]
let fast_end_v = v(fast)[last]

* FINAL CURRENTS
let ibn = -i(vmeasn) * 1e6
let ibp = i(vmeasp) * 1e6
let itail = i(vmeasr) * 1e6
let icore = @n.xdut.xmn1.nsg13_lv_nmos[ids] * 1e6
let ibn_ua = ibn[last]
let ibp_ua = ibp[last]
let itail_ua = itail[last]
let icore_ua = icore[last]
let idd_ua = -i(vdd)[last] * 1e6

* LAST EXIT FROM THE 2% BAND
* Every current starts at zero, so each band error has at least one crossing.
let errn = abs(ibn / ibn_ua - 1) - 0.02
let errp = abs(ibp / ibp_ua - 1) - 0.02
let errt = abs(itail / itail_ua - 1) - 0.02
let errc = abs(icore / icore_ua - 1) - 0.02
meas tran exit_n_s when errn=0 cross=last
meas tran exit_p_s when errp=0 cross=last
meas tran exit_tail_s when errt=0 cross=last
meas tran exit_core_s when errc=0 cross=last
let settle_n_us = exit_n_s * 1e6 - 1
let settle_p_us = exit_p_s * 1e6 - 1
let settle_tail_us = exit_tail_s * 1e6 - 1
let settle_core_us = exit_core_s * 1e6 - 1
let bias_settle_us = max(max(max(max(settle_n_us, settle_p_us), settle_tail_us), settle_core_us), 0)

* An edge still high at the end of the run never came, and gives no figure.
if boost_fall_s > 0
  if boost_end_v < halfvdd
    let boost_fall_us = boost_fall_s * 1e6
    echo "boost_fall_us = $&boost_fall_us"
  end
end
if settle_fall_s > 0
  if settle_end_v < halfvdd
    let settle_fall_us = settle_fall_s * 1e6
    let settle_fall_first_us = settle_fall_first_s * 1e6
    echo "settle_fall_us = $&settle_fall_us"
    echo "settle_fall_first_us = $&settle_fall_first_us"
    let bias_margin_us = settle_fall_us - 1 - bias_settle_us
    echo "bias_margin_us = $&bias_margin_us"
  end
end
if fast_fall_s > 0
  if fast_end_v < halfvdd
    let fast_fall_us = fast_fall_s * 1e6
    echo "fast_fall_us = $&fast_fall_us"
  end
end
if trip_s > 0
  let trip_us = trip_s * 1e6
  meas tran vdd_trip_v find v(vdd) at=trip_s
  echo "trip_us = $&trip_us"
  echo "vdd_trip_v = $&vdd_trip_v"
end
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "itail_ua = $&itail_ua"
echo "icore_ua = $&icore_ua"
echo "settle_n_us = $&settle_n_us"
echo "settle_p_us = $&settle_p_us"
echo "settle_tail_us = $&settle_tail_us"
echo "settle_core_us = $&settle_core_us"
echo "bias_settle_us = $&bias_settle_us"
echo "idd_ua = $&idd_ua"
.endc
.end
