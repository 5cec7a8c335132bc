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

VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
VDB4 db4 0 {vdd}
VDB3 db3 0 {vdd}
VDB2 db2 0 {vdd}
VDB1 db1 0 {vdd}
VDB0 db0 0 {vdd}

.control
save i(vout) v(vbp) v(vbpc) @n.xbias.xn2.nsg13_lv_nmos[vdss] @n.xbias.xpb.nsg13_lv_pmos[ids] v(xdut.xb0u0.casc) v(xdut.xb0u0.s8) v(xdut.xb0u0.steer)
+ @n.xreplica.xs9.nsg13_lv_pmos[vdss] @n.xreplica.xc.nsg13_lv_pmos[vdss]

* CODE SWEEP
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vd4 dc = b4*supply
  alter vd3 dc = b3*supply
  alter vd2 dc = b2*supply
  alter vd1 dc = b1*supply
  alter vd0 dc = b0*supply
  alter vdb4 dc = (1-b4)*supply
  alter vdb3 dc = (1-b3)*supply
  alter vdb2 dc = (1-b2)*supply
  alter vdb1 dc = (1-b1)*supply
  alter vdb0 dc = (1-b0)*supply
  op
  let code_na = i(vout)*1e9
  echo "dac_code$&code = $&code_na"
  destroy
  let code = code + 1
end

* HEADROOM AT FULL SCALE
* Both margins are taken at a bit-0 unit with OUT at 0.35 V and every bit on, against the
* replica's VDsat. The drain-end source segment stands for the whole 90 um source, because
* the segments share the gate and the drain end sets saturation.
alter vout dc = 0.35
alter vd4 dc = supply
alter vd3 dc = supply
alter vd2 dc = supply
alter vd1 dc = supply
alter vd0 dc = supply
alter vdb4 dc = 0
alter vdb3 dc = 0
alter vdb2 dc = 0
alter vdb1 dc = 0
alter vdb0 dc = 0
op
let src_margin_mv = (v(xdut.xb0u0.s8) - v(xdut.xb0u0.casc) - abs(@n.xreplica.xs9.nsg13_lv_pmos[vdss]))*1e3
let casc_margin_mv = (v(xdut.xb0u0.casc) - v(xdut.xb0u0.steer) - abs(@n.xreplica.xc.nsg13_lv_pmos[vdss]))*1e3
let sink_margin_mv = (v(vbpc) - @n.xbias.xn2.nsg13_lv_nmos[vdss])*1e3
let vbpcmp_ua = abs(@n.xbias.xpb.nsg13_lv_pmos[ids])*1e6
print src_margin_mv casc_margin_mv sink_margin_mv vbpcmp_ua
.endc

.end
