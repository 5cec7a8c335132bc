SuccessiveRampCapMeter phase capacitances at RAMP, static phase pins, one select path at a time
.include ../cells/capmeter.spice

* NODE SHUNT
* At ss_cold the operating point fell back to gmin stepping for about 7 minutes with the
* nine-segment array. 1 TOhm from every node to ground lets it converge in seconds.
.option rshunt=1e12

.param cx_step=0
.param rext=338k
.param cp=1p croute=100f cx0=500f
.csparam vdd_cs={vdd}
.csparam cx_cs={cx0+cx_step}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvref vref_src 0 0.3
rvref vref_src vref 1k
cvref vref 0 10p
rref ref 0 {rext}

* STATIC PHASE PINS THROUGH KIT BUFFERS
* RST and START stay low, so RAMP floats on its load and only the selected path is closed.
vrst rst_src 0 0
vstart start_src 0 0
vselr selr_src 0 0
vselx selx_src 0 0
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

* CAPACITANCE PROBE
* 1 A of AC into RAMP, which is held at mid-ramp by 100 MOhm, so 1/(2 pi f |V|) is its
* capacitance. At 1 MHz the resistor adds under 0.001 fF in quadrature. With 10 GOhm the
* node shunts that each selected path brings shifted RAMP's bias by some mV and far_reftop
* by 0.2 fF at tt; with 100 MOhm the figures agree with the unshunted bench within 0.01 fF.
iprobe 0 ramp dc 0 ac 1
rprobe ramp probe_dc 100meg
vprobe probe_dc 0 0.15

* CREF COPY
* A copy of the switches' cap_cmim under the same probe checks that the circuit's own
* capacitor element reads the capacitance that the ramps see.
icopy 0 copy_top dc 0 ac 1
rcopy copy_top 0 10g
xcopy copy_top 0 cap_cmim w=18.2u l=18.2u

.control
save v(ramp) v(copy_top)

* PHASE 0, DUMTOP SELECTED
op
let cref_ff = 1e15*@c.xdut.xswitch.xcref.c1[capacitance]
set cref_ff = "$&cref_ff"
ac lin 1 1meg 1meg
let c_phase0_ff = 1e15/(2*pi*1e6*mag(v(ramp)))
let cref_copy_ff = 1e15/(2*pi*1e6*mag(v(copy_top)))
let cref_probe_error_ff = $cref_ff - cref_copy_ff
print c_phase0_ff cref_probe_error_ff
set c_phase0 = "$&c_phase0_ff"

* PHASE 1, REFTOP SELECTED
alter vselr dc = vdd_cs
ac lin 1 1meg 1meg
let c_phase1_ff = 1e15/(2*pi*1e6*mag(v(ramp)))
let far_reftop_ff = c_phase1_ff - $c_phase0 - $cref_ff
print c_phase1_ff far_reftop_ff

* PHASE 2, CX SELECTED
alter vselr dc = 0
alter vselx dc = vdd_cs
ac lin 1 1meg 1meg
let c_phase2_ff = 1e15/(2*pi*1e6*mag(v(ramp)))
let far_cx_ff = c_phase2_ff - $c_phase0 - 1e15*cx_cs
print c_phase2_ff far_cx_ff
.endc
.end
