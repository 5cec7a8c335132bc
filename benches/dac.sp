DAC static transfer and headroom

.include ../cells/bias.spice
.include ../cells/dac_array.spice

.param rext=338k
.csparam supply={vdd}

VSUP vdd 0 {vdd}
RREF ref 0 {rext}
xbias vdd 0 ref vbp vbpc vbpcmp bias
xdut vdd 0 vbp vbpc d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 out dac_array
VOUT out 0 0.15

* VDSAT REPLICA
* A schematic copy of one unit, on the same gate lines with its output at 0.35 V and every
* steering gate on, gives VDsat. Extracted devices are renumbered, so no @ probe can reach
* the array's own devices; its node voltages stay readable.
.subckt dac_unit_replica VDD VBP VBPC OUT
XS1 s1 VBP VDD VDD sg13_lv_pmos w=0.6u l=10u
XS2 s2 VBP s1 VDD sg13_lv_pmos w=0.6u l=10u
XS3 s3 VBP s2 VDD sg13_lv_pmos w=0.6u l=10u
XS4 s4 VBP s3 VDD sg13_lv_pmos w=0.6u l=10u
XS5 s5 VBP s4 VDD sg13_lv_pmos w=0.6u l=10u
XS6 s6 VBP s5 VDD sg13_lv_pmos w=0.6u l=10u
XS7 s7 VBP s6 VDD sg13_lv_pmos w=0.6u l=10u
XS8 s8 VBP s7 VDD sg13_lv_pmos w=0.6u l=10u
XS9 casc VBP s8 VDD sg13_lv_pmos w=0.6u l=10u
XC steer VBPC casc VDD sg13_lv_pmos w=0.6u l=1u
XO OUT 0 steer VDD sg13_lv_pmos w=1u l=0.2u
.ends dac_unit_replica
xreplica vdd vbp vbpc outr dac_unit_replica
VOUTR outr 0 0.35

* NODE SHUNT AND CODE SOURCES
* One DC sweep steps the code, so each point starts from the last one's solution. The bits
* move linearly between codes, half a code a step, and 1 TOhm from every node to ground
* (a few pA in all) lets Newton converge at ss_cold; with full-swing bit steps and no shunt
* every point falls back to gmin stepping there. The integer points are the codes.
.option rshunt=1e12
VCODE code 0 0
.include code_bits.inc

.control
save i(vout) v(vbp) v(vbpc) @n.xbias.xn2.nsg13_lv_nmos[vdss] @n.xbias.xpb.nsg13_lv_pmos[ids] v(xdut.xb0u0.casc) v(xdut.xb0u0.s8) v(xdut.xb0u0.steer)
+ @n.xreplica.xs9.nsg13_lv_pmos[vdss] @n.xreplica.xc.nsg13_lv_pmos[vdss]

* CODE SWEEP AT OUT = 0.15 V, THEN AT 0.35 V
dc vcode 0 31 0.5 vout 0.15 0.35 0.2
let iout_na = i(vout)*1e9
let code = 0
while code < 32
  let code_na = iout_na[2*code]
  echo "dac_code$&code = $&code_na"
  let code = code + 1
end

* HEADROOM AT FULL SCALE
* Both margins are taken at a bit-0 unit with OUT at 0.35 V and every bit on (the sweep's
* last point), against the replica's VDsat. The drain-end source segment stands for the
* whole 90 um source, because the segments share the gate and the drain end sets saturation.
let last = length(iout_na) - 1
let src_margin_mv = (v(xdut.xb0u0.s8)[last] - v(xdut.xb0u0.casc)[last] - abs(@n.xreplica.xs9.nsg13_lv_pmos[vdss][last]))*1e3
let casc_margin_mv = (v(xdut.xb0u0.casc)[last] - v(xdut.xb0u0.steer)[last] - abs(@n.xreplica.xc.nsg13_lv_pmos[vdss][last]))*1e3
let sink_margin_mv = (v(vbpc)[last] - @n.xbias.xn2.nsg13_lv_nmos[vdss][last])*1e3
let vbpcmp_ua = abs(@n.xbias.xpb.nsg13_lv_pmos[ids][last])*1e6
print src_margin_mv casc_margin_mv sink_margin_mv vbpcmp_ua
.endc

.end
