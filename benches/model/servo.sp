servo transconductance, output noise current and capacitance at corr for the model
* The model's runner puts the corner's header and netlist after this line.

vdd vdd 0 {vdd}

* BIAS
* settle held low as after start-up, bias_cgm's own output too, since a plain operating point
* can leave its timer latch in either state
xbias vdd 0 vbp vbpc vbn settle settle settle bias_cgm
vsettle settle 0 0

* OUTN AT ITS LEVEL
* tia_main with an AC-grounded input gives the idle level of outn, filtered and copied with no noise
xlevel lev levout levout vdd 0 vbn vbpc settle vbpm tia_main
clev lev 0 1
rlev levout levf 1 noisy=0
clevf levf 0 1
eoutn outn 0 levf 0 1

* DC LOOP
* The servo's current reaches sum of a tia_aux through the inductor, and outp follows its output
* through a 0.2 Hz filter, so the servo holds its balance as in the channel. Above a few Hz the
* loop is open, corr is an AC ground through vsense, and vdrive alone moves outp.
xaux sum outa outa vdd 0 vbn vbpc settle tia_aux
lcorr corr sum 1k
vsense corr corrac dc 0 ac 0
ccorr corrac 0 1
hsense sense 0 vsense 1
rfil outa outf 1 noisy=0
cfil outf 0 1
eoutp outpx 0 outf 0 1
vdrive outpx outp dc 0 ac 0

xdut outp outn corr vdd 0 vbn settle settle 0 servo

.option method=gear reltol=1e-4 itl1=500
.control
op
let op_corr_ua = 1e6*i(lcorr)
let op_balance_mv = 1e3*(v(outp) - v(outn))
set op_corr_ua = "$&op_corr_ua"
set op_balance_mv = "$&op_balance_mv"

* RANGE
* the steered tail against the fixed sink at corr
let i_tail_ua = 1e6*abs(@n.xdut.xmt.nsg13_lv_pmos[ids])
let i_sink_ua = 1e6*abs(@n.xdut.xms.nsg13_lv_nmos[ids])
set i_tail_ua = "$&i_tail_ua"
set i_sink_ua = "$&i_sink_ua"

* STEERING
* small-signal figures for the start-up release budget
let gm_a_s = @n.xdut.xma.nsg13_lv_pmos[gm]
let gm_b_s = @n.xdut.xmb.nsg13_lv_pmos[gm]
let gm_t_s = @n.xdut.xmt.nsg13_lv_pmos[gm]
let gm_sink_s = @n.xdut.xms.nsg13_lv_nmos[gm]
let gm_f_s = @n.xdut.xmf.nsg13_lv_nmos[gm]
let gm_fb_s = @n.xdut.xmfb.nsg13_lv_nmos[gm]
let rt_ohm = (v(vdd) - v(xdut.st))/abs(@n.xdut.xmt.nsg13_lv_pmos[ids])
let rs_ohm = v(xdut.ss)/abs(@n.xdut.xms.nsg13_lv_nmos[ids])
set gm_a_s = "$&gm_a_s"
set gm_b_s = "$&gm_b_s"
set gm_t_s = "$&gm_t_s"
set gm_sink_s = "$&gm_sink_s"
set gm_f_s = "$&gm_f_s"
set gm_fb_s = "$&gm_fb_s"
set rt_ohm = "$&rt_ohm"
set rs_ohm = "$&rs_ohm"

* OFFSET SENSITIVITY
* shift of outp - outn at balance for 1 mV on the threshold of each input and mirror device
alter @n.xdut.xm1a.nsg13_lv_nmos[delvto] = 1m
op
let shift = (v(outp) - v(outn) - op1.op_balance_mv/1000)/1m
set offset_per_vt_xm1a = "$&shift"
alter @n.xdut.xm1a.nsg13_lv_nmos[delvto] = 0
alter @n.xdut.xm1b.nsg13_lv_nmos[delvto] = 1m
op
let shift = (v(outp) - v(outn) - op1.op_balance_mv/1000)/1m
set offset_per_vt_xm1b = "$&shift"
alter @n.xdut.xm1b.nsg13_lv_nmos[delvto] = 0
alter @n.xdut.xm2a.nsg13_lv_nmos[delvto] = 1m
op
let shift = (v(outp) - v(outn) - op1.op_balance_mv/1000)/1m
set offset_per_vt_xm2a = "$&shift"
alter @n.xdut.xm2a.nsg13_lv_nmos[delvto] = 0
alter @n.xdut.xm2b.nsg13_lv_nmos[delvto] = 1m
op
let shift = (v(outp) - v(outn) - op1.op_balance_mv/1000)/1m
set offset_per_vt_xm2b = "$&shift"
alter @n.xdut.xm2b.nsg13_lv_nmos[delvto] = 0
alter @n.xdut.xm3.nsg13_lv_pmos[delvto] = 1m
op
let shift = (v(outp) - v(outn) - op1.op_balance_mv/1000)/1m
set offset_per_vt_xm3 = "$&shift"
alter @n.xdut.xm3.nsg13_lv_pmos[delvto] = 0
alter @n.xdut.xm4.nsg13_lv_pmos[delvto] = 1m
op
let shift = (v(outp) - v(outn) - op1.op_balance_mv/1000)/1m
set offset_per_vt_xm4 = "$&shift"
alter @n.xdut.xm4.nsg13_lv_pmos[delvto] = 0

* OUTPUT CAPACITANCE
alter vsense acmag = 1
ac lin 1 1meg 1meg
let cout_f = abs(imag(i(vsense)))/(2*pi*1e6)
set cout_f = "$&cout_f"
alter vsense acmag = 0

* TRANSCONDUCTANCE
* from outp to corr, at two frequencies to show the integrator
alter vdrive acmag = 1
ac lin 1 1k 1k
let gs = abs(i(vsense))
set gs_1k_s = "$&gs"
ac lin 1 10k 10k
let gs = abs(i(vsense))
set gs_10k_s = "$&gs"

* OUTPUT NOISE
* density of the current into corr, A^2/Hz
noise v(sense) vdrive dec 10 1k 100meg
setplot previous
let in2 = onoise_spectrum*onoise_spectrum
wrdata in2.txt in2

* FIGURES
* Printed after the last analysis. ngspice's warnings on stderr can land inside a line that
* stdout still buffers, which garbled a figure printed between two operating points.
echo "op_corr_ua = $op_corr_ua"
echo "op_balance_mv = $op_balance_mv"
echo "i_tail_ua = $i_tail_ua"
echo "i_sink_ua = $i_sink_ua"
echo "gm_a_s = $gm_a_s"
echo "gm_b_s = $gm_b_s"
echo "gm_t_s = $gm_t_s"
echo "gm_sink_s = $gm_sink_s"
echo "gm_f_s = $gm_f_s"
echo "gm_fb_s = $gm_fb_s"
echo "rt_ohm = $rt_ohm"
echo "rs_ohm = $rs_ohm"
echo "offset_per_vt_xm1a = $offset_per_vt_xm1a"
echo "offset_per_vt_xm1b = $offset_per_vt_xm1b"
echo "offset_per_vt_xm2a = $offset_per_vt_xm2a"
echo "offset_per_vt_xm2b = $offset_per_vt_xm2b"
echo "offset_per_vt_xm3 = $offset_per_vt_xm3"
echo "offset_per_vt_xm4 = $offset_per_vt_xm4"
echo "cout_f = $cout_f"
echo "gs_1k_s = $gs_1k_s"
echo "gs_10k_s = $gs_10k_s"
.endc
.end
