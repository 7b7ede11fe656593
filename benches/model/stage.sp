shunt-feedback stage STAGE, open-loop parameters and input noise for the model
* The model's runner puts the corner's header and netlist after this line and names the stage.

vdd vdd 0 {vdd}

* BIAS
* settle held low as after start-up, bias_cgm's own output too, since a plain operating point
* can leave its timer latch in either state
xbias vdd 0 vbp vbpc vbn settle settle settle bias_cgm
vsettle settle 0 0

* INPUT
* The 1 F coupling lets the loop set the DC level of in and forces its AC level.
vin src 0 dc 0 ac 0
cin src in 1

* LOOP BREAK
* The inductor closes the loop at DC only. vfb drives fb for the feedback admittance.
* tia_main also gives its local diode's node, which dc_replica takes
xdut in out fb vdd 0 vbn vbpc settle PORTS STAGE
lbreak out fb 1k
vfb fb fbc dc 0 ac 0
cbreak fbc 0 1

* LOAD
* ADC input, and a noiseless copy of Rf to an AC ground, as the feedback network loads out in the loop
cload out 0 1p
rload out rlg 30k noisy=0
lload out rlg 1k
cload2 rlg 0 1

.option method=gear reltol=1e-4 itl1=500
.control
op
let op_in_v = v(in)
let op_out_v = v(out)
set op_in_v = "$&op_in_v"
set op_out_v = "$&op_out_v"

* LEVEL SENSITIVITY
* shift of the input level for 1 mV on the threshold of each device that sets it
alter @n.xdut.xmn1.nsg13_lv_nmos[delvto] = 1m
op
let shift = (v(in) - op1.op_in_v)/1m
set level_per_vt_xmn1 = "$&shift"
alter @n.xdut.xmn1.nsg13_lv_nmos[delvto] = 0
alter @n.xdut.xmp1.nsg13_lv_pmos[delvto] = 1m
op
let shift = (v(in) - op1.op_in_v)/1m
set level_per_vt_xmp1 = "$&shift"
alter @n.xdut.xmp1.nsg13_lv_pmos[delvto] = 0
alter @n.xdut.xmp2.nsg13_lv_pmos[delvto] = 1m
op
let shift = (v(in) - op1.op_in_v)/1m
set level_per_vt_xmp2 = "$&shift"
alter @n.xdut.xmp2.nsg13_lv_pmos[delvto] = 0

* FEEDBACK ADMITTANCE
* in is an AC ground here, so the current of vin is that of Rf and Cf
alter vfb acmag = 1
ac lin 1 1meg 1meg
let yf = i(vin)
let rf_ohm = 1/real(yf)
let cf_f = imag(yf)/(2*pi*1e6)
set rf_ohm = "$&rf_ohm"
set cf_f = "$&cf_f"
alter vfb acmag = 0
alter rload = $&rf_ohm

* OPEN-LOOP GAIN AND INPUT ADMITTANCE
* fb is an AC ground here, so Cf counts in the input capacitance
alter vin acmag = 1
ac dec 20 1k 1g
let a = v(out)/v(in)
let amag = abs(a)
meas ac a0 find amag at=100k
let a3 = a0/sqrt(2)
meas ac fa_hz when amag=a3 fall=1
let yin = -i(vin)/v(in)
let cin_all = imag(yin)/(2*pi*frequency)
meas ac ctot_f find cin_all at=1meg
set a0 = "$&a0"
set fa_hz = "$&fa_hz"
set ctot_f = "$&ctot_f"

* INPUT NOISE
* input-referred density, V^2/Hz, for the model's fit of its white and flicker parts
noise v(out) vin dec 10 1k 100meg
setplot previous
let en2 = inoise_spectrum*inoise_spectrum
wrdata en2.txt en2

* FIGURES
* Printed after the last analysis, as in the servo's model testbench, since a warning on
* stderr can land inside a figure that stdout still buffers.
echo "op_in_v = $op_in_v"
echo "op_out_v = $op_out_v"
echo "level_per_vt_xmn1 = $level_per_vt_xmn1"
echo "level_per_vt_xmp1 = $level_per_vt_xmp1"
echo "level_per_vt_xmp2 = $level_per_vt_xmp2"
echo "rf_ohm = $rf_ohm"
echo "cf_f = $cf_f"
echo "a0 = $a0"
echo "fa_hz = $fa_hz"
echo "ctot_f = $ctot_f"
.endc
.end
