SuccessiveRampCapMeter front end, three ramps at code 20 with the MEMS model stepped by cx_step
.include ../cells/capmeter.spice

.param cx_step=0
.param rext=338k
.param cp=1p croute=100f cx0=500f
.param tclk=100n trise=2n
.param twin=2u
.param tphase={5*tclk+twin+tclk}
.param p0=500n p1={p0+tphase} p2={p0+2*tphase}
.param tstop={p0+3*tphase}
.csparam vdd_cs={vdd}
.csparam tstop_cs={tstop}
.csparam cx_cs={cx0+cx_step}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvref vref_src 0 0.3
rvref vref_src vref 1k
cvref vref_src 0 10p
rref ref 0 {rext}

* PHASE SIGNALS (PWL through kit buffers)
vrst rst_src 0 dc {vdd} pwl(0 {vdd}
+ {p0+4*tclk} {vdd} {p0+4*tclk+trise} 0 {p0+5*tclk+twin} 0 {p0+5*tclk+twin+trise} {vdd}
+ {p1+4*tclk} {vdd} {p1+4*tclk+trise} 0 {p1+5*tclk+twin} 0 {p1+5*tclk+twin+trise} {vdd}
+ {p2+4*tclk} {vdd} {p2+4*tclk+trise} 0 {p2+5*tclk+twin} 0 {p2+5*tclk+twin+trise} {vdd})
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

* CODE 20 (static pins tied through kit tie-offs)
xcode4 code4 vddb 0 sg13g2_tiehi
xcode2 code2 vddb 0 sg13g2_tiehi
xcode3 code3 vddb 0 sg13g2_tielo
xcode1 code1 vddb 0 sg13g2_tielo
xcode0 code0 vddb 0 sg13g2_tielo

* DEVICE UNDER TEST
xdut vdd 0 ref vref ramp cx reftop dumtop code4 code3 code2 code1 code0 rst selr selx start stop capmeter

* LOADS: Cp, MEMS model and its routing, matched dummy routing, STOP pin
ccp ramp 0 {cp}
ccx cx 0 {cx0+cx_step}
crcx cx 0 {croute}
crref reftop 0 {croute}
crdum dumtop 0 {croute}
cstop stop 0 1p

.control
save v(ramp) v(start) v(stop) i(vdd)
tran 0.5n $&tstop_cs

* EDGES
let vmid = vdd_cs/2
meas tran start_rise0 when v(start)=$&vmid rise=1
meas tran start_rise1 when v(start)=$&vmid rise=2
meas tran start_rise2 when v(start)=$&vmid rise=3
meas tran stop_rise0 when v(stop)=$&vmid rise=1
meas tran stop_rise1 when v(stop)=$&vmid rise=2
meas tran stop_rise2 when v(stop)=$&vmid rise=3
meas tran stop_at_start0 find v(stop) at=$&start_rise0
meas tran stop_at_start1 find v(stop) at=$&start_rise1
meas tran stop_at_start2 find v(stop) at=$&start_rise2
meas tran ramp_peak max v(ramp)

* SUPPLY CURRENT
meas tran idd_avg avg i(vdd) from=start_rise0 to=$&tstop_cs
let idd_ua = -idd_avg*1e6

* CREF AND CX OF THIS RUN
* Cref is read from the circuit's own capacitor element, so that under mismatch it is the
* draw that the ramps saw.
let cref_f = @c.xdut.xswitch.xcref.c1[capacitance]
let cx_f = cx_cs
print idd_ua cref_f cx_f
.endc
.end
