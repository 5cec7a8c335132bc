Comparator STOP edge with seeded noise sources at both stages' inputs, phase-1 ramp slope
.include ../../cells/bias.spice

.param slope=0.67e6
.param rext=338k
.param tedge=10n
.param sigma=1m sigma_decision=1m tnoise=0.2n
.csparam vdd_cs={vdd}
.csparam tend_cs={tedge + 0.36/slope + 60n}

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
rext ref 0 {rext}
xbias vdd 0 ref vbp vbpc vbpcmp bias
xwvbpcmp vbpcmp 0 cparasitic c=10f
vrefsrc vrefs 0 0.3
rref vrefs inn 1k
cref inn 0 10p

* RAMP FROM 0 V THROUGH 1 KOHM, AND THE FIRST STAGE'S INPUT-REFERRED NOISE IN SERIES
* Devices are silent in a transient, so the comparator's own noise is put back where it arises, as
* held Gaussian steps of tnoise (trrandom type 2, sigma then mean), white up to about 1/(2 tnoise).
* The steps are offset by a third of tnoise, because a step on the ramp's corner stalls the solver.
* The decision stage's source (sigma_decision) sits in the gate of xdown inside comparator_noisy,
* a copy of the comparator that the check builds from the cell netlist.
vramp rs 0 pwl(0 0 {tedge} 0 {tedge + 0.4/slope} 0.4)
rramp rs inp_clean 1k
vnoise inp inp_clean dc 0 trrandom(2 {tnoise} {tnoise/3} {sigma} 0)
xdut vdd 0 inp inn vbpcmp stop stopi comparator_noisy
cstop stop 0 1p
xwstopi stopi 0 cparasitic c=10f

.control
save v(stop)
tran 0.1n $&tend_cs
meas tran tstop when v(stop)=vdd_cs/2 rise=1
let stop_ns = 1e9*tstop
print stop_ns
.endc
.end
