tia_main alone with fixture bias
.include ../../cells/tia_main.spice

vdd vdd 0 {vdd}

* FIXTURE BIAS
* ideal references into diodes of the bias interface sizes, for this block testbench only
ibn vdd vbn 10u
XMBN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vbpc vbpc 0 {vdd-0.75}
vsettle settle 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* DETECTOR
idet 0 in pwl(0 0 5u 0 5.001u 2.5u 5.031u 2.5u 5.032u 0)
cdet in 0 10p
* gate load of gm_aux and dc_replica estimated
cgm in 0 3p

xdut in outn outn vdd 0 vbn vbpc settle vbpm tia_main
cload outn 0 1p

.option method=gear reltol=1e-4
.control
save v(in) v(outn) i(vdd)
tran 0.1n 5.2u 4.9u
meas tran vout0 avg v(outn) from=4.95u to=5u
meas tran vin0 avg v(in) from=4.95u to=5u
meas tran idd avg i(vdd) from=4.95u to=5u
let drop = vout0 - v(outn)
let after = time ge 5u
let windowed = drop*after
let peak = vecmax(windowed)
let atpeak = windowed ge peak
let peak_mv = peak*1000
let peaking_ns = (mean(atpeak*time)/mean(atpeak) - 5u)*1e9
let idd_ma = -idd*1000
echo "vin_v = $&vin0"
echo "vout_v = $&vout0"
echo "peak_mv = $&peak_mv"
echo "peaking_ns = $&peaking_ns"
echo "idd_ma = $&idd_ma"
.endc
.end
