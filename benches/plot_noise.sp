onechannel-tia output noise density for the datasheet plot
.include ../cells/onechannel_tia.spice

vdd vdd 0 {vdd}

* DETECTOR
idet 0 in dc 0 ac 1
cdet in 0 10p

xdut in outp outn vdd 0 onechannel_tia

* ADC LOAD
cloadp outp 0 1p
cloadn outn 0 1p

.option method=gear reltol=1e-4 itl1=500
.control
* The transient fallback of 10 us with 2 ns steps from a 1 us ramp starts the bias core as the chip does.
* The noise bench gives the reason.
optran 1 1 0 2n 10u 1u
op
let idle_supply = -i(vdd)
echo "operating point supply $&idle_supply A"
if idle_supply lt 1e-3
  echo "operating point has the bias core off"
  quit 1
end

* Each analysis after the first starts from a reset, because an op that follows a transient operating point
* otherwise returns every node at zero. A reset also drops the optran setting.
set wr_singlescale
set wr_vecnames

* DIFFERENTIAL
reset
optran 1 1 0 2n 10u 1u
noise v(outp,outn) idet dec 20 1k 1g
setplot previous
wrdata plot_noise_diff.dat onoise_spectrum
* points 60 and 80 are 1 MHz and 10 MHz at 20 a decade from 1 kHz
let diff_1meg = onoise_spectrum[60]*1e9
let diff_10meg = onoise_spectrum[80]*1e9
echo "diff_density_1meg_nv = $&diff_1meg"
echo "diff_density_10meg_nv = $&diff_10meg"

* MAIN BRANCH
reset
optran 1 1 0 2n 10u 1u
noise v(outn) idet dec 20 1k 1g
setplot previous
wrdata plot_noise_outn.dat onoise_spectrum
.endc
.end
