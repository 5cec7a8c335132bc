Decision stage's transfer from the gate of xdown to out2, at the comparator's trip point
.include ../../cells/bias.spice

.param rext=338k
* the copy's source is silent here
.param sigma_decision=0 tnoise=0.2n
.csparam vdd_cs={vdd}

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
rext ref 0 {rext}
xbias vdd 0 ref vbp vbpc vbpcmp bias
xwvbpcmp vbpcmp 0 cparasitic c=10f
vrefsrc vrefs 0 0.3
rref vrefs inn 1k
cref inn 0 10p

* COMPARATOR WITH ITS DECISION SOURCE, INPUT THROUGH 1 KOHM
* comparator_noisy is the check's copy of the cell with a source in series with xdown's gate.
vinp inp_src 0 dc 0.3
rinp inp_src inp 1k
xdut vdd 0 inp inn vbpcmp stop stopi comparator_noisy
cstop stop 0 1p
xwstopi stopi 0 cparasitic c=10f

.control
* TRIP POINT, DECISION NODE AT MID-RAIL
dc vinp 0.2 0.4 50u
meas dc trip_v when v(xdut.out2)=vdd_cs/2 rise=1
let trip_mv = 1e3*trip_v
print trip_mv
set trip = "$&trip_v"

* POWER GAIN FROM THE DECISION SOURCE TO OUT2
alter vinp dc = $trip
alter v.xdut.vdecision ac = 1
ac dec 50 10k 10g
let decision_power = mag(v(xdut.out2))^2
wrdata decision_transfer.txt decision_power
.endc
.end
