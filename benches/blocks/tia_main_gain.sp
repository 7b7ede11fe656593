tia_main open-loop gain and saturation margins on bias_cgm
.include ../../cells/bias_cgm.spice
.include ../../cells/tia_main.spice

vdd vdd 0 {vdd}
vmeas vdd vdut 0

* BIAS
* settle of the block held low as after start-up, the bias core's own settle left on its node
xbias vdd 0 vbp vbpc vbn settlebias settlebias settlebias bias_cgm
vsettle settle 0 0

* DETECTOR AND LOADS
cdet in 0 10p
* gates of gm_aux and dc_replica on in, estimated
cgm in 0 3p
cload out 0 1p

* LOOP BREAK
* The inductor closes the loop at DC and opens it above a few Hz, and fb is an AC ground.
* The external copy of Rf from out to fb then loads out as the feedback network does in the loop.
xdut in out fb vdut 0 vbn vbpc settle vbpm tia_main
lbreak out fb 1k
cbreak fb 0 1
XRLOAD out fb 0 rppd w=1u l=116.2u b=0
iac 0 in dc 0 ac 1

.option method=gear reltol=1e-4 itl1=500
.control
op
let in_v = v(in)
let out_v = v(out)
let idd_ma = 1e3*i(vmeas)
let gm_ms = 1e3*(@n.xdut.xmn1.nsg13_lv_nmos[gm] + @n.xdut.xmp1.nsg13_lv_pmos[gm])

* SATURATION MARGINS
* vds less the model's own saturation voltage vdss
let XMN1_margin_mv = 1e3*(abs(@n.xdut.xmn1.nsg13_lv_nmos[vds]) - @n.xdut.xmn1.nsg13_lv_nmos[vdss])
let XMP1_margin_mv = 1e3*(abs(@n.xdut.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss]))
let XMP2_margin_mv = 1e3*(abs(@n.xdut.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp2.nsg13_lv_pmos[vdss]))
echo "in_v = $&in_v"
echo "out_v = $&out_v"
echo "idd_ma = $&idd_ma"
echo "gm_ms = $&gm_ms"
echo "XMN1_margin_mv = $&XMN1_margin_mv"
echo "XMP1_margin_mv = $&XMP1_margin_mv"
echo "XMP2_margin_mv = $&XMP2_margin_mv"

* MID-BAND GAIN
ac dec 20 10 1g
let avol = mag(v(out)/v(in))
meas ac gain find avol at=500k
meas ac gain_300k find avol at=300k
meas ac gain_1m find avol at=1meg
.endc
.end
