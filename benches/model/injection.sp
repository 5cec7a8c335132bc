Charge on RAMP at the reset release and at START in each phase, from the front end with short ramps
.include ../../cells/capmeter.spice

* NODE SHUNT
* At ss_cold the nine-segment units left this deck in gmin stepping for longer than the bench
* may take. 1 TOhm from every node to ground, as in the front end, lets it converge; at RAMP it
* draws 0.3 pA at the threshold.
.option rshunt=1e12

.param cx_step=0
.param rext=338k
.param cp=1p croute=100f cx0=500f
.param tclk=100n trise=2n
.param twin=300n
.param tphase={5*tclk+twin+tclk}
.param p0=500n p1={p0+tphase} p2={p0+2*tphase}
.param tstop={p0+3*tphase}
.csparam vdd_cs={vdd}
.csparam tstop_cs={tstop}
.csparam tclk_cs={tclk}
.csparam p0_cs={p0}
.csparam tphase_cs={tphase}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvref vref_src 0 0.3
rvref vref_src vref 1k
cvref vref 0 10p
rref ref 0 {rext}

* PHASE SIGNALS (PWL through kit buffers)
* Each START window ends before RAMP reaches the threshold, so the comparator never trips.
* RST falls with START, as the sequencer releases it.
vrst rst_src 0 dc {vdd} pwl(0 {vdd}
+ {p0+5*tclk} {vdd} {p0+5*tclk+trise} 0 {p0+5*tclk+twin} 0 {p0+5*tclk+twin+trise} {vdd}
+ {p1+5*tclk} {vdd} {p1+5*tclk+trise} 0 {p1+5*tclk+twin} 0 {p1+5*tclk+twin+trise} {vdd}
+ {p2+5*tclk} {vdd} {p2+5*tclk+trise} 0 {p2+5*tclk+twin} 0 {p2+5*tclk+twin+trise} {vdd})
vstart start_src 0 dc 0 pwl(0 0
+ {p0+5*tclk} 0 {p0+5*tclk+trise} {vdd} {p0+5*tclk+twin} {vdd} {p0+5*tclk+twin+trise} 0
+ {p1+5*tclk} 0 {p1+5*tclk+trise} {vdd} {p1+5*tclk+twin} {vdd} {p1+5*tclk+twin+trise} 0
+ {p2+5*tclk} 0 {p2+5*tclk+trise} {vdd} {p2+5*tclk+twin} {vdd} {p2+5*tclk+twin+trise} 0)
vselr selr_src 0 dc 0 pwl(0 0 {p1} 0 {p1+trise} {vdd} {p2} {vdd} {p2+trise} 0)
vselx selx_src 0 dc 0 pwl(0 0 {p2} 0 {p2+trise} {vdd})
rrst rst_src rst_in 1k
rstart start_src start_in 1k
rselr selr_src selr_in 1k
rselx selx_src selx_in 1k
xbrst rst rst_in vddb 0 sg13g2_buf_2
xbstart start start_in vddb 0 sg13g2_buf_2
xbselr selr selr_in vddb 0 sg13g2_buf_2
xbselx selx selx_in vddb 0 sg13g2_buf_2

* CODE 20
xcode4 code4 vddb 0 sg13g2_tiehi
xcode2 code2 vddb 0 sg13g2_tiehi
xcode3 code3 vddb 0 sg13g2_tielo
xcode1 code1 vddb 0 sg13g2_tielo
xcode0 code0 vddb 0 sg13g2_tielo

* DEVICE UNDER TEST AND THE FRONT END'S LOADS
xdut vdd 0 ref vref ramp cx reftop dumtop code4 code3 code2 code1 code0 rst selr selx start stop capmeter
ccp ramp 0 {cp}
ccx cx 0 {cx0+cx_step}
crcx cx 0 {croute}
crref reftop 0 {croute}
crdum dumtop 0 {croute}
cstop stop 0 1p

.control
save v(ramp) v(start) v(stop)
tran 0.5n $&tstop_cs
let vmid = vdd_cs/2

* RAMP HELD, AFTER THE RELEASE AND AT START
* The START value is the ramp's line through 10 and 30 ns after START, taken back to the START edge.
* RAMP's capacitance is highest near 0 V (1314 fF at 25 mV against 1236 fF at 175 mV in phase 0
* at tt), and a line taken later would count that charge again beside the levels of phases.sp.
foreach phase 0 1 2
  let t_phase = p0_cs + $phase*tphase_cs
  let t_hold = t_phase + 4*tclk_cs - 5n
  let t_release = t_phase + 5*tclk_cs - 5n
  let edge = $phase + 1
  meas tran v_hold find v(ramp) at=$&t_hold
  meas tran v_release find v(ramp) at=$&t_release
  meas tran t_start when v(start)=$&vmid rise=$&edge
  let t_early = t_start + 10n
  let t_late = t_start + 30n
  meas tran v_early find v(ramp) at=$&t_early
  meas tran v_late find v(ramp) at=$&t_late
  meas tran stop_high max v(stop) from=$&t_release to=$&t_late
  let v_hold_mv = 1e3*v_hold
  let v_release_mv = 1e3*v_release
  let v_start_mv = 1e3*(1.5*v_early - 0.5*v_late)
  let slope_v_us = (v_late - v_early)/20n*1e-6
  echo "v_hold{$phase}_mv = $&v_hold_mv"
  echo "v_release{$phase}_mv = $&v_release_mv"
  echo "v_start{$phase}_mv = $&v_start_mv"
  echo "early_slope{$phase}_v_us = $&slope_v_us"
  echo "stop_high$phase = $&stop_high"
end
.endc
.end
