Noise spectra of the charge path, the bias filter and the comparator at its trip point
.include ../../cells/bias.spice
.include ../../cells/dac_array.spice
.include ../../cells/comparator.spice

* NODE SHUNT
* As in the noise bench, whose operating points at ss_cold stalled in gmin stepping with the
* nine-segment units. 1 TOhm from every node to ground lets them converge, and it adds
* current noise some five decades below a unit's.
.option rshunt=1e12

.param rext=338k
.csparam vdd_cs={vdd}

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
rref ref 0 {rext}
xbias vdd 0 ref vbp_bias vbpc vbpcmp bias
vgm vbp_bias vbp dc 0 ac 0

* DAC ARRAY AT CODE 20 INTO THE MID-RAMP VOLTAGE
xdac vdd 0 vbp vbpc vdd 0 vdd 0 0 0 vdd 0 vdd vdd out dac_array
vout out 0 0.15
hsense nout 0 vout 1

* COMPARATOR, INPUTS THROUGH THE BENCH'S SOURCE RESISTANCE
vinp inp_src 0 dc 0.3
rinp inp_src inp 1k
vvref vref_src 0 0.3
rvref vref_src vref 1k
cvref vref 0 10p
xcmp vdd 0 inp vref vbpcmp stop stopi comparator
cstop stop 0 1p
xwstopi stopi 0 cparasitic c=10f

* NOISE ANALYSIS INPUT (ngspice wants an AC value on it)
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1k

.control
* CODE-20 CURRENT AND THE ARRAY'S GM FROM VBP
op
let idac = i(vout)
print idac
alter vgm ac = 1
ac lin 1 1k 1k
let gm_array = mag(i(vout))
alter vgm ac = 0
print gm_array

* CHARGE PATH NOISE (A^2/Hz AT OUT) AND VBP NOISE (V^2/Hz)
set sqrnoise
noise v(nout) vnoise dec 50 10k 10g
setplot previous
wrdata charge_noise.txt onoise_spectrum
noise v(vbp) vnoise dec 50 10k 10g
setplot previous
wrdata vbp_noise.txt onoise_spectrum

* COMPARATOR TRIP VOLTAGE
dc vinp 0.2 0.4 50u
meas dc trip_v when v(xcmp.out2)=vdd_cs/2 rise=1
let trip_mv = 1e3*trip_v
print trip_mv
set trip = "$&trip_v"

* COMPARATOR NOISE AT THE DECISION NODE, WHICH GIVES THE TRANSFER FROM INP TO OUT2
alter vinp dc = $trip
alter vinp ac = 1
noise v(xcmp.out2) vinp dec 50 10k 10g
setplot previous
wrdata comparator_inoise.txt inoise_spectrum
wrdata comparator_onoise.txt onoise_spectrum

* FIRST STAGE ALONE, FOR ITS SHARE AND ITS OWN BAND
noise v(xcmp.out1, xcmp.out1b) vinp dec 50 10k 10g
setplot previous
wrdata first_inoise.txt inoise_spectrum
wrdata first_onoise.txt onoise_spectrum
.endc
.end
