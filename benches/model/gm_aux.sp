gm_aux transconductance, capacitances and output noise current for the model
* The model's runner puts the corner's header and netlist after this line.

vdd vdd 0 {vdd}

* BIAS
* settle held low as after start-up, bias_cgm's own output too, since a plain operating point
* can leave its timer latch in either state
xbias vdd 0 vbp vbpc vbn settle settle settle bias_cgm
vsettle settle 0 0

* REFERENCE AND INPUT
* in sits at the replica's level through the inductor, and vin forces its AC level through 1 F
xreplica ref vdd 0 vbpm vbpc dc_replica
* tia_main gives the replica its PMOS gate, as in the channel
xmain mlev mout mout vdd 0 vbn vbpc settle vbpm tia_main
cmlev mlev 0 1
lin ref in 1k
vin src 0 dc 0 ac 0
cin src in 1

* SUM AT ITS LEVEL
* a tia_aux with an AC-grounded input gives the level, and vsum holds sum there with no noise
xlevel lev levout levout vdd 0 vbn vbpc settle tia_aux
clev lev 0 1
esum sumx 0 lev 0 1
vsum sumx sum dc 0 ac 0
hsense sense 0 vsum 1

xdut in ref sum vdd 0 vbp settle settle gm_aux

.option method=gear reltol=1e-4 itl1=500
.control
op
let op_sum_v = v(sum)
let op_in_v = v(in)
let op_idc_ua = 1e6*i(vsum)
set op_sum_v = "$&op_sum_v"
set op_in_v = "$&op_in_v"
set op_idc_ua = "$&op_idc_ua"
let op_ref_v = v(ref)

* REPLICA LEVEL SENSITIVITY
* shift of ref for 1 mV on the threshold of each replica device
alter @n.xreplica.xmn.nsg13_lv_nmos[delvto] = 1m
op
let shift = (v(ref) - op1.op_ref_v)/1m
set level_per_vt_xmn = "$&shift"
alter @n.xreplica.xmn.nsg13_lv_nmos[delvto] = 0
alter @n.xreplica.xmp.nsg13_lv_pmos[delvto] = 1m
op
let shift = (v(ref) - op1.op_ref_v)/1m
set level_per_vt_xmp = "$&shift"
alter @n.xreplica.xmp.nsg13_lv_pmos[delvto] = 0
alter @n.xreplica.xmpc.nsg13_lv_pmos[delvto] = 1m
op
let shift = (v(ref) - op1.op_ref_v)/1m
set level_per_vt_xmpc = "$&shift"
alter @n.xreplica.xmpc.nsg13_lv_pmos[delvto] = 0

* OUTPUT CAPACITANCE
alter vsum acmag = 1
ac lin 1 1meg 1meg
let cout_f = abs(imag(i(vsum)))/(2*pi*1e6)
set cout_f = "$&cout_f"
alter vsum acmag = 0

* TRANSCONDUCTANCE AND INPUT CAPACITANCE
alter vin acmag = 1
ac lin 1 1meg 1meg
let gm_s = abs(i(vsum)/v(in))
let cin_f = abs(imag(i(vin)/v(in)))/(2*pi*1e6)
set gm_s = "$&gm_s"
set cin_f = "$&cin_f"

* OUTPUT NOISE
* density of the current into sum, A^2/Hz, for the model's fit of its white and flicker parts
noise v(sense) vin dec 10 1k 100meg
setplot previous
let in2 = onoise_spectrum*onoise_spectrum
wrdata in2.txt in2

* FIGURES
* Printed after the last analysis, as in the servo's model testbench, since a warning on
* stderr can land inside a figure that stdout still buffers.
echo "op_sum_v = $op_sum_v"
echo "op_in_v = $op_in_v"
echo "op_idc_ua = $op_idc_ua"
echo "level_per_vt_xmn = $level_per_vt_xmn"
echo "level_per_vt_xmp = $level_per_vt_xmp"
echo "level_per_vt_xmpc = $level_per_vt_xmpc"
echo "cout_f = $cout_f"
echo "gm_s = $gm_s"
echo "cin_f = $cin_f"
.endc
.end
