onechannel-tia plain operating point at a steady supply
.include ../cells/onechannel_tia.spice

* SUPPLY
vdd vdd 0 {vdd}

* DETECTOR, IDLE
cdet in 0 10p

* supply includes the IP's nodesets
xdut in outp outn vdd 0 onechannel_tia supply={vdd}

* ADC LOAD
cloadp outp 0 1p
cloadn outn 0 1p

.option method=gear reltol=1e-4 itl1=500
.control
* A step of 0 turns off ngspice's transient fallback, which otherwise follows a failed op unasked.
* A failed op then aborts the run and prints no figure.
optran 1 1 1 0 10u 0
op

let op_supply_ma = -i(vdd)*1000
let op_settle_v = v(xdut.settle)
let op_outp_v = v(outp)
let op_outn_v = v(outn)
let op_offset_mv = (v(outp) - v(outn))*1000
echo "op_supply_ma = $&op_supply_ma"
echo "op_settle_v = $&op_settle_v"
echo "op_outp_v = $&op_outp_v"
echo "op_outn_v = $&op_outn_v"
echo "op_offset_mv = $&op_offset_mv"
.endc
.end
