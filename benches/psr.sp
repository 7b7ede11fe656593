onechannel-tia supply ripple at outp - outn
.include ../cells/onechannel_tia.spice

* SUPPLY WITH 1 V OF AC
vdd vdd 0 dc {vdd} ac 1

* DETECTOR, IDLE
cdet in 0 10p

* supply includes the IP's nodesets
xdut in outp outn vdd 0 onechannel_tia supply={vdd}

* ADC LOAD
cloadp outp 0 1p
cloadn outn 0 1p

.option method=gear reltol=1e-4 itl1=500
.control
* no transient fallback, so a failed op prints no figure
optran 1 1 1 0 10u 0
op
let psr_settle_v = v(xdut.settle)
echo "psr_settle_v = $&psr_settle_v"
ac dec 20 10k 100meg
let diffdb = db(v(outp) - v(outn))
meas ac psr_100k find diffdb at=100k
meas ac psr_1meg find diffdb at=1meg
meas ac psr_10meg find diffdb at=10meg
meas ac outp_1meg find vdb(outp) at=1meg
meas ac outn_1meg find vdb(outn) at=1meg
echo "psr_100k_db = $&psr_100k"
echo "psr_1meg_db = $&psr_1meg"
echo "psr_10meg_db = $&psr_10meg"
echo "psr_outp_1meg_db = $&outp_1meg"
echo "psr_outn_1meg_db = $&outn_1meg"
.endc
.end
