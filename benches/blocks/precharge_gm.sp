gm_aux precharge of the PMOS gate gpi from gr, with tia_aux as its load
.include ../../cells/gm_aux.spice
.include ../../cells/tia_aux.spice

vdd vdd 0 {vdd}

* BIAS FIXTURE
* ideal currents into reference diodes, standing in for bias_cgm
Ibp vbp 0 10u
XMFP vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Ibpc vbpc 0 10u
XMFPC vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Ibn vdd vbn 10u
XMFN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SEQUENCE
* settle falls at 1 us through a 2 ns edge, boost already low
Vsettle settle 0 dc {vdd} pulse({vdd} 0 1u 2n 2n 1 2)
Vboost boost 0 dc 0

* INPUT LEVEL
* a diode of the main input size at the main input current
Ilevel vdd level 310u
XMFL level level 0 0 sg13_lv_nmos w=100u l=0.5u ng=10 ad=19p as=22p pd=104u ps=124u

* SOURCES
* in through the main amplifier's closed-loop input resistance with the detector capacitance
* A 1 mV step on in at 0.2 us gives the precharge time constant. For the release, in falls instead
* with 0.36 us from 32 mV above its level, 5.5 mV/us when settle falls, as in the whole circuit at slow.
Vfall fall level dc 0 exp(0 0 0 360n 10 1)
Vstep src fall dc 0 pulse(0 1m 200n 1n 1n 1 2)
Rsrc src in 1k
Cdet in 0 10p
* ref through the replica's filter
Rref level ref 1meg
Cref ref 0 2.7p

XDUT in ref sum vdd 0 vbp boost settle gm_aux

* LOAD
Xload sum outp outp vdd 0 vbn vbpc settle tia_aux
Cload outp 0 1p

* PROBES
* A test current into gr, and a capacitor that holds r at AC ground when the loop is opened.
* The loop gain is the impedance at gr with r held over that of the closed loop, less one (Blackman).
* Holding r kills the loop's only path through XMA1, and XMPR's drain capacitance barely moves.
Iprobe 0 xdut.gr dc 0 ac 0
Copen xdut.r 0 1e-18

.control
op
let supply = v(vdd)
set supply = "$&supply"

* LOADED LOOP
* settle high, gpi behind the switch
alter iprobe acmag = 1
ac dec 50 10k 1g
set closed = $curplot
alter copen = 1
ac dec 50 10k 1g
let loop = v(xdut.gr)/{$closed}.v(xdut.gr) - 1
let loop_db = db(loop)
let loop_deg = 180 + 180*cph(loop)/pi
meas ac fu_loaded when loop_db=0 fall=last
meas ac pm_gr_loaded_deg find loop_deg at=fu_loaded
let fu_loaded_mhz = 1e-6*fu_loaded
set pm_gr_loaded_deg = "$&pm_gr_loaded_deg"
set fu_loaded_mhz = "$&fu_loaded_mhz"
alter copen = 1e-18

* UNLOADED LOOP AND SOURCE IMPEDANCE
alter vsettle dc = 0
ac dec 50 10k 1g
set closed = $curplot
let zout = mag(v(xdut.gr))
meas ac zout_gr_ohm find zout at=2e6
set zout_gr_ohm = "$&zout_gr_ohm"
alter copen = 1
ac dec 50 10k 1g
let loop = v(xdut.gr)/{$closed}.v(xdut.gr) - 1
let loop_db = db(loop)
let loop_deg = 180 + 180*cph(loop)/pi
meas ac fu_unloaded when loop_db=0 fall=last
meas ac pm_gr_unloaded_deg find loop_deg at=fu_unloaded
let fu_unloaded_mhz = 1e-6*fu_unloaded
set pm_gr_unloaded_deg = "$&pm_gr_unloaded_deg"
set fu_unloaded_mhz = "$&fu_unloaded_mhz"
alter copen = 1e-18
alter iprobe acmag = 0
alter vsettle dc = $supply

* PRECHARGE TIME CONSTANT
* in steps through 1 ohm, since through the 1 kOhm source in itself would settle with 60 pF of gpi. gpi's
* error decays through switch and source, read on its tail from a half to a half over e.
alter @vsettle[pulse] = [ $supply 0 10u 2n 2n 1 2 ]
alter rsrc = 1
tran 0.2n 1u
let error = v(xdut.gpi) - v(xdut.gpi)[0]
meas tran peak max error from=200n to=1u
let half = peak/2
let tail = peak/(2*exp(1))
meas tran thalf when error=half fall=1
meas tran ttail when error=tail fall=1
let tau_gpi_ns = 1e9*(ttail - thalf)
set tau_gpi_ns = "$&tau_gpi_ns"

* RELEASE
* gpi follows gr while in still falls, then settle falls at 1 us
alter rsrc = 1k
alter @vstep[pulse] = [ 0 0 200n 1n 1n 1 2 ]
alter @vfall[exp] = [ 32m 0 0 360n 10 1 ]
alter @vsettle[pulse] = [ $supply 0 1u 2n 2n 1 2 ]
tran 0.2n 1.5u
meas tran gr_before find v(xdut.gr) at=995n
meas tran gr_after find v(xdut.gr) at=1.1u
meas tran gpi_before find v(xdut.gpi) at=995n
let coupled = v(xdut.gpi) - v(in)
meas tran coupled_before find coupled at=995n
meas tran coupled_after find coupled at=1.1u
let step_gr_mv = 1e3*(gr_after - gr_before)
let lag_gpi_mv = 1e3*(gpi_before - gr_before)
let step_gpi_mv = 1e3*(coupled_after - coupled_before)
set step_gr_mv = "$&step_gr_mv"
set lag_gpi_mv = "$&lag_gpi_mv"
set step_gpi_mv = "$&step_gpi_mv"

* FIGURES
echo "tau_gpi_ns = $tau_gpi_ns"
echo "zout_gr_ohm = $zout_gr_ohm"
echo "step_gr_mv = $step_gr_mv"
echo "lag_gpi_mv = $lag_gpi_mv"
echo "step_gpi_mv = $step_gpi_mv"
echo "pm_gr_loaded_deg = $pm_gr_loaded_deg"
echo "pm_gr_unloaded_deg = $pm_gr_unloaded_deg"
echo "fu_loaded_mhz = $fu_loaded_mhz"
echo "fu_unloaded_mhz = $fu_unloaded_mhz"
.endc
.end
