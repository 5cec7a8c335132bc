Select paths at the ramp's threshold: on-resistance and far-net capacitance of each phase, Cref, and leakage into RAMP
.include ../../cells/switches.spice

.param cx_step=0
.param cx0=500f croute=100f redge=1k
.param vth=0.3
.csparam vdd_cs={vdd}
.csparam vth_cs={vth}

vdd vdd 0 {vdd}
vvref vref 0 0.3
vrst rstsrc 0 0
vhigh highsrc 0 {vdd}
vlow lowsrc 0 0

* PHASE 0, DUMTOP SELECTED
* RAMP is held at the threshold and 1 V of AC drives the selected far pin with its loads, so
* the far pin's admittance is 1/Ron in its real part and the far-net capacitance in its imaginary part.
vramp0 ramp0 0 {vth}
rrst0 rstsrc rst0 {redge}
rselr0 lowsrc selr0 {redge}
rselx0 lowsrc selx0 {redge}
xsw0 vdd 0 vref ramp0 reftop0 cxp0 dumtop0 rst0 selr0 selx0 switches
crref0 reftop0 0 {croute}
crcx0 cxp0 0 {croute}
ccx0 cxp0 0 {cx0+cx_step}
crdum0 dumtop0 0 {croute}
vfar0 dumtop0 0 dc {vth} ac 1

* PHASE 1, REFTOP SELECTED
vramp1 ramp1 0 {vth}
rrst1 rstsrc rst1 {redge}
rselr1 highsrc selr1 {redge}
rselx1 lowsrc selx1 {redge}
xsw1 vdd 0 vref ramp1 reftop1 cxp1 dumtop1 rst1 selr1 selx1 switches
crref1 reftop1 0 {croute}
crcx1 cxp1 0 {croute}
ccx1 cxp1 0 {cx0+cx_step}
crdum1 dumtop1 0 {croute}
vfar1 reftop1 0 dc {vth} ac 1

* PHASE 2, CX SELECTED
vramp2 ramp2 0 {vth}
rrst2 rstsrc rst2 {redge}
rselr2 lowsrc selr2 {redge}
rselx2 highsrc selx2 {redge}
xsw2 vdd 0 vref ramp2 reftop2 cxp2 dumtop2 rst2 selr2 selx2 switches
crref2 reftop2 0 {croute}
crcx2 cxp2 0 {croute}
ccx2 cxp2 0 {cx0+cx_step}
crdum2 dumtop2 0 {croute}
vfar2 cxp2 0 dc {vth} ac 1

* LEAKAGE INTO RAMP
* One instance with RST low takes each phase's selects in turn while RAMP is swept from 0 V
* to the threshold, as on the switches bench.
vlkramp lkramp 0 0
vlkselr lkselr 0 0
vlkselx lkselx 0 0
xlk vdd 0 vref lkramp lkref lkcx lkdum 0 lkselr lkselx switches

.control
op
let cref_f = @c.xsw1.xcref.c1[capacitance]
print cref_f
ac lin 1 1meg 1meg
let ron0_ohm = 1/abs(real(i(vfar0)))
let ron1_ohm = 1/abs(real(i(vfar1)))
let ron2_ohm = 1/abs(real(i(vfar2)))
let cfar0_ff = 1e15*abs(imag(i(vfar0)))/(2*pi*1e6)
let cfar1_ff = 1e15*abs(imag(i(vfar1)))/(2*pi*1e6)
let cfar2_ff = 1e15*abs(imag(i(vfar2)))/(2*pi*1e6)
print ron0_ohm ron1_ohm ron2_ohm cfar0_ff cfar1_ff cfar2_ff

* mean current into RAMP over the sweep, from its trapezoidal integral
foreach phase 0 1 2
  alter vlkselr dc = 0
  alter vlkselx dc = 0
  if $phase = 1
    alter vlkselr dc = vdd_cs
  end
  if $phase = 2
    alter vlkselx dc = vdd_cs
  end
  dc vlkramp 0 $&vth_cs 10m
  let q = integ(i(vlkramp))
  let leak_na = 1e9*q[length(q)-1]/vth_cs
  echo "leak{$phase}_na = $&leak_na"
end
.endc
.end
