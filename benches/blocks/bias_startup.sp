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

* GATE LOADS
* Kit MOS gates at about 10.8 fF/um^2 in inversion. 20 pF on vbp, 5 pF on vbn,
* 2 pF on the cascode line and 3 pF of NMOS and PMOS switch gates on settle.
XGP1 vddl vbp vddl vddl sg13_lv_pmos w=50u l=9.3u ng=5 ad=6.8p as=10.2p pd=41.36u ps=62.04u
XGP2 vddl vbp vddl vddl sg13_lv_pmos w=50u l=9.3u ng=5 ad=6.8p as=10.2p pd=41.36u ps=62.04u
XGP3 vddl vbp vddl vddl sg13_lv_pmos w=50u l=9.3u ng=5 ad=6.8p as=10.2p pd=41.36u ps=62.04u
XGP4 vddl vbp vddl vddl sg13_lv_pmos w=50u l=9.3u ng=5 ad=6.8p as=10.2p pd=41.36u ps=62.04u
XGN1 0 vbn 0 0 sg13_lv_nmos w=50u l=9.3u ng=5 ad=6.8p as=10.2p pd=41.36u ps=62.04u
XGPC vddl vbpc vddl vddl sg13_lv_pmos w=20u l=9.3u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XGSN 0 settle 0 0 sg13_lv_nmos w=15u l=9.3u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u
XGSP vddl settle vddl vddl sg13_lv_pmos w=15u l=9.3u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u

.option method=gear reltol=1e-4
.control
save v(vdd) v(settle) v(xdut.armed) i(vmeasn) i(vmeasp) i(vdd) @n.xdut.xmn1.nsg13_lv_nmos[ids]
tran 2n 10u 0 5n

* SETTLE EDGE
* A failed meas keeps the value that its name held before, so each starts at -1.
let last = length(v(vdd)) - 1
let halfvdd = v(vdd)[last] / 2
let settle_fall_s = -1
let settle_fall_first_s = -1
let trip_s = -1
meas tran settle_fall_s when v(settle)=halfvdd fall=last
meas tran settle_fall_first_s when v(settle)=halfvdd fall=1
* armed rises to vdd, not to the final supply, when the detector trips
let armed_rel = v(xdut.armed) - v(vdd) / 2
meas tran trip_s when armed_rel=0 rise=last
let settle_end_v = v(settle)[last]

* FINAL CURRENTS
let ibn = -i(vmeasn) * 1e6
let ibp = i(vmeasp) * 1e6
let icore = @n.xdut.xmn1.nsg13_lv_nmos[ids] * 1e6
let ibn_ua = ibn[last]
let ibp_ua = ibp[last]
let icore_ua = icore[last]
let idd_ua = -i(vdd)[last] * 1e6

* LAST EXIT FROM THE 2% BAND
* Every current starts at zero, so each band error has at least one crossing.
let errn = abs(ibn / ibn_ua - 1) - 0.02
let errp = abs(ibp / ibp_ua - 1) - 0.02
let errc = abs(icore / icore_ua - 1) - 0.02
meas tran exit_n_s when errn=0 cross=last
meas tran exit_p_s when errp=0 cross=last
meas tran exit_core_s when errc=0 cross=last
let settle_n_us = exit_n_s * 1e6 - 1
let settle_p_us = exit_p_s * 1e6 - 1
let settle_core_us = exit_core_s * 1e6 - 1
let bias_settle_us = max(max(max(settle_n_us, settle_p_us), settle_core_us), 0)

* A settle still high at the end of the run never ended, and gives no settle_fall_us.
if settle_fall_s > 0
  if settle_end_v < halfvdd
    let settle_fall_us = settle_fall_s * 1e6
    let settle_fall_first_us = settle_fall_first_s * 1e6
    echo "settle_fall_us = $&settle_fall_us"
    echo "settle_fall_first_us = $&settle_fall_first_us"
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
echo "icore_ua = $&icore_ua"
echo "settle_n_us = $&settle_n_us"
echo "settle_p_us = $&settle_p_us"
echo "settle_core_us = $&settle_core_us"
echo "bias_settle_us = $&bias_settle_us"
echo "idd_ua = $&idd_ua"
.endc
.end
