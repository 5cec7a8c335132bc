Capacitance noise per ramp in each phase, an estimate from .noise of the charge path and the comparator
.include ../cells/bias.spice
.include ../cells/dac_array.spice
.include ../cells/comparator.spice
.include ../cells/switches.spice

.param rext=338k
.param cp=1p croute=100f
* Cx at the largest step of the specification, 500 fF + 50 fF
.param cxmax=550f
.csparam vdd_cs={vdd}

* NODE SHUNT
* With the nine-segment units the operating point of each analysis at ss_cold fell back to
* gmin stepping for over 20 minutes. 1 TOhm from every node to ground lets it converge; its
* current noise is some five decades below a unit's.
.option rshunt=1e12

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
rref ref 0 {rext}
xbias vdd 0 ref vbp_bias vbpc vbpcmp bias
vgm vbp_bias vbp dc 0 ac 0

* DAC ARRAY AT CODE 20 INTO THE MID-RAMP VOLTAGE
xdac vdd 0 vbp vbpc vdd 0 vdd 0 0 0 vdd 0 vdd vdd out dac_array
vout out 0 0.15
hsense nout 0 vout 1

* COMPARATOR AT ITS TRIP POINT, INPUTS THROUGH THE BENCH'S SOURCE RESISTANCE
vinp inp_src 0 dc 0.3
rinp inp_src inp 1k
vvref vref_src 0 0.3
rvref vref_src vref 1k
cvref vref 0 10p
xcmp vdd 0 inp vref vbpcmp stop stopi comparator
cstop stop 0 1p
xwstopi stopi 0 cparasitic c=10f

* RAMP COPY FOR THE DECISION NODE'S SLOPE
* A second comparator on its own bias cell and VREF source is ramped at each phase's slope,
* so it adds nothing at the nodes that the noise analyses read.
.param tslope=0.6e6
vtramp tinp_src 0 pwl(0 0 10n 0 {10n + 0.4/tslope} 0.4)
rtinp tinp_src tinp 1k
vtref tref_src 0 0.3
rtref tref_src tref 1k
rtext tref_ext 0 {rext}
xtbias vdd 0 tref_ext tvbp tvbpc tvbpcmp bias
xtcmp vdd 0 tinp tref tvbpcmp tstop tstopi comparator
ctstop tstop 0 1p
xwtstopi tstopi 0 cparasitic c=10f

* NOISE ANALYSIS INPUT (ngspice wants an AC value on it)
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1k

* RAMP NODE REPLICA
* Its capacitance in each phase sets that phase's ramp length and its kT/C and comparator
* terms. The select pins are stepped through phases 0, 1 and 2 between AC runs.
rref2 ref2 0 {rext}
xbias2 vdd 0 ref2 vbp2 vbpc2 vbpcmp2 bias
xdac2 vdd 0 vbp2 vbpc2 vdd 0 vdd 0 0 0 vdd 0 vdd vdd ramp2 dac_array
xsw2 vdd 0 vref ramp2 reftop2 cx2 dumtop2 0 selr2 selx2 switches
vselr2 selr2 0 0
vselx2 selx2 0 0
xcmp2 vdd 0 ramp2 vref vbpcmp2 stop2 stopi2 comparator
xwramp2 ramp2 0 cparasitic c=20f
cstop2 stop2 0 1p
xwstopi2 stopi2 0 cparasitic c=10f
ccp2 ramp2 0 {cp}
ccx2 cx2 0 {cxmax}
crref2 reftop2 0 {croute}
crcx2 cx2 0 {croute}
crdum2 dumtop2 0 {croute}
vramp2 ramp2 0 dc 0.15 ac 1

.control
* Values cross from one analysis's plot to the next as control variables.
let vmid = vdd_cs/2
set vmid = "$&vmid"
set vhigh = "$&vdd_cs"

* CODE-20 CURRENT
op
let idac = i(vout)
print idac
set idac_v = "$&idac"

* RAMP NODE CAPACITANCE IN PHASES 0 (DUMTOP), 1 (REFTOP) AND 2 (CX)
ac lin 1 1meg 1meg
let cphase0 = mag(i(vramp2))/(2*pi*1e6)
print cphase0
set cphase0_v = "$&cphase0"
alter vselr2 dc = $vhigh
ac lin 1 1meg 1meg
let cphase1 = mag(i(vramp2))/(2*pi*1e6)
print cphase1
set cphase1_v = "$&cphase1"
alter vselr2 dc = 0
alter vselx2 dc = $vhigh
ac lin 1 1meg 1meg
let cphase2 = mag(i(vramp2))/(2*pi*1e6)
print cphase2
set cphase2_v = "$&cphase2"
alter vramp2 ac = 0

* GM OF THE ARRAY FROM VBP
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

* COMPARATOR TRIP VOLTAGE, DECISION NODE AT MID-RAIL
* A sweep in 1 mV steps finds the trip, and one in 10 uV steps over 4 mV around it reads it
* (700 points in place of 6000 at 50 uV).
dc vinp 0.15 0.45 1m
meas dc trip_coarse when v(xcmp.out2)=$vmid rise=1
let fine_from = trip_coarse - 2m
let fine_to = trip_coarse + 2m
dc vinp $&fine_from $&fine_to 10u
meas dc trip_v when v(xcmp.out2)=$vmid rise=1
let trip_offset_mv = (trip_v - 0.3)*1e3
print trip_offset_mv
set trip = "$&trip_v"

* COMPARATOR NOISE AT THE DECISION NODE
* Output and input-referred spectra of one analysis give the transfer from INP to out2,
* so both stages' noise is referred to the input through the whole comparator.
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

* DECISION NODE'S SLOPE AT ITS CROSSING, AT EACH PHASE'S RAMP
* out2 decides before it has reached the slope that its gain gives a ramp, so the decision
* stage's own noise is turned into time with the slope that out2 has when it crosses.
* A 0.5 ns step reads the three slopes 0.5, 0.3 and 0.1% below a 0.1 ns step at tt
* (30.62, 23.53 and 23.04 V/us against 30.78, 23.60 and 23.06) in under half the time.
foreach k 0 1 2
  if $k = 0
    let tslope_now = $idac_v/$cphase0_v
  end
  if $k = 1
    let tslope_now = $idac_v/$cphase1_v
  end
  if $k = 2
    let tslope_now = $idac_v/$cphase2_v
  end
  let tend_now = 10n + 0.3/tslope_now + 150n
  set tslope_set = "$&tslope_now"
  set tend_set = "$&tend_now"
  alterparam tslope = $tslope_set
  reset
  tran 0.5n $tend_set
  meas tran tcross when v(xtcmp.out2)=$vmid rise=1
  let out2_rate = deriv(v(xtcmp.out2))
  meas tran out2_slope find out2_rate at=tcross
  let out2_slope_v_us = out2_slope*1e-6
  echo "out2_slope{$k}_v_us = $&out2_slope_v_us"
end
.endc
.end
