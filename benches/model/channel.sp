onechannel-tia differential output noise on transistors, against which the model is judged
* The model's runner puts the corner's header, netlist and top cell after this line.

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
* A plain operating point needs the supply-ramp fallback at some corners, as in the SNR bench.
optran 1 1 0 2n 10u 1u
op
let op_supply_ma = -1e3*i(vdd)
set op_supply_ma = "$&op_supply_ma"
reset
optran 1 1 0 2n 10u 1u
noise v(outp,outn) idet dec 20 1k 1g
let noise_diff_v = onoise_total
set noise_diff_v = "$&noise_diff_v"
setplot previous
let diff2 = onoise_spectrum*onoise_spectrum
wrdata diff2.txt diff2

* FIGURES
* Printed after the last analysis, as in the servo's model testbench, since a warning on
* stderr can land inside a figure that stdout still buffers.
echo "op_supply_ma = $op_supply_ma"
echo "noise_diff_v = $noise_diff_v"
.endc
.end
