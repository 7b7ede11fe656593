onechannel-tia detector pulse for the datasheet plot
.include ../cells/onechannel_tia.spice

* SUPPLY
* 1 us ramp so that bias_cgm starts and runs its settle sequence as on the chip
vdd vdd 0 pwl(0 0 1u {vdd})

* DETECTOR
* 2.5 uA, 1 ns edges, 30 ns flat top, onset at 8 us once the servo has acquired
idet 0 in pwl(0 0 8u 0 8.001u 2.5u 8.031u 2.5u 8.032u 0)
cdet in 0 10p

xdut in outp outn vdd 0 onechannel_tia

* ADC LOAD
cloadp outp 0 1p
cloadn outn 0 1p

.option method=gear reltol=1e-4 itl1=500
.control
save v(outp) v(outn)
tran 0.2n 8.2u 7.5u

* IDLE
meas tran idle_p avg v(outp) from=7.9u to=8u
meas tran idle_n avg v(outn) from=7.9u to=8u

* WAVEFORMS
let outp_rel = v(outp) - idle_p
let outn_rel = v(outn) - idle_n
let diff_rel = outp_rel - outn_rel
set wr_singlescale
set wr_vecnames
wrdata plot_pulse.dat outp_rel outn_rel diff_rel

* PEAK
let after = time ge 8u
let diff_peak_mv = vecmax(diff_rel*after)*1000
echo "diff_peak_mv = $&diff_peak_mv"
.endc
.end
