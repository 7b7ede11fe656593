bias_cgm sequence on 10 us and 100 us supply ramps, after a 20 mV supply step and after a brown-out
.include ../../cells/bias_cgm.spice

* SUPPLIES
* The ramp of each case is set by alter in the control section.
vdd vdd 0 pwl(0 0 10u {vdd})
vload vddl vdd 0
xdut vdd 0 vbp vbpc vbn boost settle fast bias_cgm
.csparam vfinal={vdd}

* MIRROR LOADS
vmeasn sinkn 0 {vdd/2}
XMLN sinkn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmeasp sourcep 0 {vdd/2}
XMCP sourcep vbpc tailp vddl sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMLP tailp vbp vddl vddl sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* REGULATOR TAILS ON VBP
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
save v(vdd) v(boost) v(settle) v(fast)

* RAMPS
* Each edge is the last fall of its signal, and counts only if the signal is low at the end.
* The maximum step of 20 ns keeps the long runs clear of a too small timestep seen with 5 ns.
foreach ramp 10 100
  let tramp = $ramp * 1e-6
  let tstop = tramp + 6e-6
  alter @vdd[pwl] = [ 0 0 $&tramp $&vfinal ]
  tran 5n $&tstop 0 20n
  let last = length(v(vdd)) - 1
  let halfvdd = v(vdd)[last] / 2
  foreach sig boost settle fast
    let fall_s = -1
    meas tran fall_s when v($sig)=halfvdd fall=last
    let end_v = v($sig)[last]
    if fall_s > 0
      if end_v < halfvdd
        let fall_us = fall_s * 1e6
        let after_us = fall_us - $ramp
        echo "{$sig}_fall_{$ramp}us_us = $&fall_us"
        echo "{$sig}_after_{$ramp}us_us = $&after_us"
      end
    end
  end
end

* SUPPLY STEP AND BROWN-OUT
* 1 us ramp, a 20 mV step at 50 us, then the supply falls to 0.3 V, stays there for 2 us and returns.
let vstep = vfinal + 0.02
alter @vdd[pwl] = [ 0 0 1e-6 $&vfinal 50e-6 $&vfinal 50.1e-6 $&vstep 70e-6 $&vstep 71e-6 0.3 73e-6 0.3 74e-6 $&vstep ]
tran 5n 80e-6 0 20n
let last = length(v(vdd)) - 1
let halfvdd = v(vdd)[last] / 2
let settle_rel = v(settle) - v(vdd) / 2
meas tran settle_step_max_v max v(settle) from=50e-6 to=70e-6
let step_restarts = 0
if settle_step_max_v > halfvdd
  let step_restarts = 1
end
echo "step_restarts = $&step_restarts"
let rearm_s = -1
let refall_s = -1
meas tran rearm_s when settle_rel=0 rise=1 from=70e-6
meas tran refall_s when v(settle)=halfvdd fall=last from=74e-6
let end_v = v(settle)[last]
let brownout_rearms = 0
if rearm_s > 0
  if refall_s > 0
    if end_v < halfvdd
      let brownout_rearms = 1
      let rearm_us = rearm_s * 1e6
      let refall_after_us = refall_s * 1e6 - 74
      echo "brownout_rearm_us = $&rearm_us"
      echo "settle_after_brownout_us = $&refall_after_us"
    end
  end
end
echo "brownout_rearms = $&brownout_rearms"
.endc
.end
