Bias loop step response: a small current step at REF, array at code 20
.include ../cells/bias.spice
.include ../cells/dac_array.spice

.param rext=338k
.param istep=40n

* NODE SHUNT
* At ss_cold the transient ran over 14 minutes without finishing with the nine-segment array.
* 1 TOhm from every node to ground lets it finish and takes a few pA.
.option rshunt=1e12

VSUP vdd 0 {vdd}
RREF ref 0 {rext}
xbias vdd 0 ref vbp vbpc vbpcmp bias
xdut vdd 0 vbp vbpc vdd 0 vdd 0 0 0 vdd 0 vdd vdd out dac_array
VOUT out 0 0.3

* STEP
* 2% of I_REF drawn from REF through 10 MOhm, so the step has a source impedance of its own.
ISTEP ref_step 0 pwl(0 0 2u 0 2.01u {istep})
RSTEP ref ref_step 10meg
CSTEP ref_step 0 10f

.control
* At a 10 ns step the three corners read the same overshoots as at 2 ns (0 and 0%, 0 and
* 1.028%, 0 and 0%) in a fifth of the time; the step's 10 ns edge is a breakpoint.
save v(ref) v(xbias.main2)
tran 10n 40u

* OVERSHOOT OF REF AND OF THE CASCODE NODE
* Each excursion is measured from its value before the step; a ringing loop overshoots
* its settled excursion.
meas tran ref_before find v(ref) at=1.9u
meas tran ref_after find v(ref) at=40u
meas tran ref_low min v(ref) from=2u to=40u
meas tran casc_before find v(xbias.main2) at=1.9u
meas tran casc_after find v(xbias.main2) at=40u
meas tran casc_low min v(xbias.main2) from=2u to=40u
let ref_overshoot_pct = 100*((ref_low - ref_before)/(ref_after - ref_before) - 1)
let casc_overshoot_pct = 100*((casc_low - casc_before)/(casc_after - casc_before) - 1)
print ref_overshoot_pct casc_overshoot_pct
.endc
.end
