Comparator delay and decision time at one ramp slope, biased from the bias cell
.include ../../cells/bias.spice
.include ../../cells/comparator.spice

.param slope=0.67e6
.param rext=338k
.param tedge=10n
.param tstep={slope < 0.4e6 ? 0.25n : 0.1n}
.csparam vdd_cs={vdd}
.csparam slope_cs={slope}
.csparam tstep_cs={tstep}
.csparam tend_cs={tedge + 0.36/slope + 60n}

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
rext ref 0 {rext}
xbias vdd 0 ref vbp vbpc vbpcmp bias
xwvbpcmp vbpcmp 0 cparasitic c=10f
vrefsrc vrefs 0 0.3
rref vrefs inn 1k
cref inn 0 10p

* RAMP FROM 0 V THROUGH 1 KOHM
vramp rs 0 dc 0.3 pwl(0 0 {tedge} 0 {tedge + 0.4/slope} 0.4)
rramp rs inp 1k
xdut vdd 0 inp inn vbpcmp stop stopi comparator
cstop stop 0 1p
xwstopi stopi 0 cparasitic c=10f

.control
save v(inp) v(stop) v(xdut.out1) v(xdut.out1b) v(xdut.out2)

* OWN TRIP POINT
dc vramp 0.2 0.4 50u
meas dc vtrip find v(inp) when v(xdut.out2)=vdd_cs/2
let v_trip_mv = 1000*vtrip
print v_trip_mv
set trip = $&vtrip

* RAMP, TIMED FROM THE OWN TRIP
* The decision time runs from the first stage's output crossing.
tran $&tstep_cs $&tend_cs
meas tran tin when v(inp)=$trip rise=1
meas tran tstop when v(stop)=vdd_cs/2 rise=1
meas tran tcross when v(xdut.out1)=v(xdut.out1b) rise=1
meas tran tdecide when v(xdut.out2)=vdd_cs/2 rise=1
let slope_v_us = slope_cs*1e-6
let delay_ns = 1e9*(tstop - tin)
let decision_ns = 1e9*(tdecide - tcross)
let out2_rate = deriv(v(xdut.out2))
meas tran out2_slope find out2_rate at=tdecide
let out2_slope_v_us = out2_slope*1e-6
print slope_v_us delay_ns decision_ns out2_slope_v_us
.endc
.end
