onechannel-tia differential output offset
.include ../cells/onechannel_tia.spice

* SUPPLY
* taken from a transient after start-up, because an operating point can leave the start-up and settle circuits in a false state
* The points every 10 ns from 1.4 to 2.9 us hold the steps short while settle falls, where a sample at slow
* stopped on too small a timestep at node in.
vdd vdd 0 pwl(0 0 1u {vdd} 1.40u {vdd} 1.41u {vdd} 1.42u {vdd} 1.43u {vdd} 1.44u {vdd} 1.45u {vdd} 1.46u {vdd} 1.47u {vdd} 1.48u {vdd} 1.49u {vdd} 1.50u {vdd} 1.51u {vdd} 1.52u {vdd} 1.53u {vdd} 1.54u {vdd} 1.55u {vdd} 1.56u {vdd} 1.57u {vdd} 1.58u {vdd} 1.59u {vdd} 1.60u {vdd} 1.61u {vdd} 1.62u {vdd} 1.63u {vdd} 1.64u {vdd} 1.65u {vdd} 1.66u {vdd} 1.67u {vdd} 1.68u {vdd} 1.69u {vdd} 1.70u {vdd} 1.71u {vdd} 1.72u {vdd} 1.73u {vdd} 1.74u {vdd} 1.75u {vdd} 1.76u {vdd} 1.77u {vdd} 1.78u {vdd} 1.79u {vdd} 1.80u {vdd} 1.81u {vdd} 1.82u {vdd} 1.83u {vdd} 1.84u {vdd} 1.85u {vdd} 1.86u {vdd} 1.87u {vdd} 1.88u {vdd} 1.89u {vdd} 1.90u {vdd} 1.91u {vdd} 1.92u {vdd} 1.93u {vdd} 1.94u {vdd} 1.95u {vdd} 1.96u {vdd} 1.97u {vdd} 1.98u {vdd} 1.99u {vdd} 2.00u {vdd} 2.01u {vdd} 2.02u {vdd} 2.03u {vdd} 2.04u {vdd} 2.05u {vdd} 2.06u {vdd} 2.07u {vdd} 2.08u {vdd} 2.09u {vdd} 2.10u {vdd} 2.11u {vdd} 2.12u {vdd} 2.13u {vdd} 2.14u {vdd} 2.15u {vdd} 2.16u {vdd} 2.17u {vdd} 2.18u {vdd} 2.19u {vdd} 2.20u {vdd} 2.21u {vdd} 2.22u {vdd} 2.23u {vdd} 2.24u {vdd} 2.25u {vdd} 2.26u {vdd} 2.27u {vdd} 2.28u {vdd} 2.29u {vdd} 2.30u {vdd} 2.31u {vdd} 2.32u {vdd} 2.33u {vdd} 2.34u {vdd} 2.35u {vdd} 2.36u {vdd} 2.37u {vdd} 2.38u {vdd} 2.39u {vdd} 2.40u {vdd} 2.41u {vdd} 2.42u {vdd} 2.43u {vdd} 2.44u {vdd} 2.45u {vdd} 2.46u {vdd} 2.47u {vdd} 2.48u {vdd} 2.49u {vdd} 2.50u {vdd} 2.51u {vdd} 2.52u {vdd} 2.53u {vdd} 2.54u {vdd} 2.55u {vdd} 2.56u {vdd} 2.57u {vdd} 2.58u {vdd} 2.59u {vdd} 2.60u {vdd} 2.61u {vdd} 2.62u {vdd} 2.63u {vdd} 2.64u {vdd} 2.65u {vdd} 2.66u {vdd} 2.67u {vdd} 2.68u {vdd} 2.69u {vdd} 2.70u {vdd} 2.71u {vdd} 2.72u {vdd} 2.73u {vdd} 2.74u {vdd} 2.75u {vdd} 2.76u {vdd} 2.77u {vdd} 2.78u {vdd} 2.79u {vdd} 2.80u {vdd} 2.81u {vdd} 2.82u {vdd} 2.83u {vdd} 2.84u {vdd} 2.85u {vdd} 2.86u {vdd} 2.87u {vdd} 2.88u {vdd} 2.89u {vdd} 2.90u {vdd})

* DETECTOR AT REST
cdet in 0 10p

xdut in outp outn vdd 0 onechannel_tia

* ADC LOAD
cloadp outp 0 1p
cloadn outn 0 1p

.option method=gear reltol=1e-4 itl1=500
.control
save v(outp) v(outn) @n.xdut.xcore.xservo.xma.nsg13_lv_pmos[ids] @n.xdut.xcore.xservo.xmb.nsg13_lv_pmos[ids]
tran 5n 6u 5u
let diff = v(outp) - v(outn)
meas tran offset avg diff from=5.5u to=6u
let offset_mv = offset*1000
echo "offset_mv = $&offset_mv"

* SERVO STEERING
* The steered branch into corr against the 180 uA sink, so a sample near a rail shows here.
meas tran steer_corr avg @n.xdut.xcore.xservo.xma.nsg13_lv_pmos[ids] from=5.5u to=6u
meas tran steer_dump avg @n.xdut.xcore.xservo.xmb.nsg13_lv_pmos[ids] from=5.5u to=6u
let steer_corr_ua = steer_corr*1e6
let steer_dump_ua = steer_dump*1e6
echo "steer_corr_ua = $&steer_corr_ua"
echo "steer_dump_ua = $&steer_dump_ua"
.endc
.end
