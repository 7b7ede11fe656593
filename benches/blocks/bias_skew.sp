bias_cgm settle on a 1 us supply ramp, matched and with the detector pairs skewed by plus and minus 3 sigma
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
* As in bias_startup.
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
* SKEWS
* The kit draws delvto per device as agauss(0, mm/sqrt(w l), 1) with w l in um^2
* (sg13g2_moslv_mod_mismatch.lib), mm = 2.2 mV um for sg13_lv_pmos and 3.9 mV um for sg13_lv_nmos
* (sg13g2_moslv_mismatch.lib). For 5 by 5 um that is 0.44 mV and 0.78 mV a device, so the
* difference of a pair has a sigma of 0.62 mV (XMD1, XMD2) and 1.10 mV (XMNL1, XMNL2).
* Each skewed case puts half of 3 sigma of the difference on each device of both pairs, signed so
* that both pairs move the trip the same way, up in case plus and down in case minus.
set worst = 0
set allfell = 1
save v(vdd) v(settle) v(xdut.armed)
foreach s 0 1 -1
  let dp = $s * 0.000933
  let dn = $s * 0.001655
  let dpm = -dp
  let dnm = -dn
  alter @n.xdut.xmd1.nsg13_lv_pmos[delvto] = $&dpm
  alter @n.xdut.xmd2.nsg13_lv_pmos[delvto] = $&dp
  alter @n.xdut.xmnl1.nsg13_lv_nmos[delvto] = $&dn
  alter @n.xdut.xmnl2.nsg13_lv_nmos[delvto] = $&dnm
  tran 2n 10u 0 5n
  if $s eq 0
    set case = matched
  else
    if $s eq 1
      set case = plus
    else
      set case = minus
    end
  end
  * A failed meas keeps the value that its name held before, so each starts at -1.
  let last = length(v(vdd)) - 1
  let halfvdd = v(vdd)[last] / 2
  let fall_s = -1
  let trip_s = -1
  meas tran fall_s when v(settle)=halfvdd fall=last
  let armed_rel = v(xdut.armed) - v(vdd) / 2
  meas tran trip_s when armed_rel=0 rise=last
  let settle_end_v = v(settle)[last]
  set fell = 0
  if fall_s > 0
    if settle_end_v < halfvdd
      set fell = 1
    end
  end
  if $fell eq 1
    let fall_us = fall_s * 1e6
    echo "settle_fall_{$case}_us = $&fall_us"
    if fall_us > $worst
      set worst = "$&fall_us"
    end
  else
    echo "case $case: settle still high at the end of the run"
    set allfell = 0
  end
  if trip_s > 0
    meas tran trip_v find v(vdd) at=trip_s
    echo "vdd_trip_{$case}_v = $&trip_v"
  else
    echo "case $case: the detector did not trip"
  end
end
* A case in which settle never fell gives no settle_fall_us.
if $allfell eq 1
  let settle_fall_us = $worst
  echo "settle_fall_us = $&settle_fall_us"
end
.endc
.end
