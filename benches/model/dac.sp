DAC output current against code and output voltage over the ramp
.include ../../cells/bias.spice
.include ../../cells/dac_array.spice

.param rext=338k
.csparam supply={vdd}

vsup vdd 0 {vdd}
rref ref 0 {rext}
xbias vdd 0 ref vbp vbpc vbpcmp bias
xdut vdd 0 vbp vbpc d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 out dac_array
vout out 0 0

vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vdb4 db4 0 {vdd}
vdb3 db3 0 {vdd}
vdb2 db2 0 {vdd}
vdb1 db1 0 {vdd}
vdb0 db0 0 {vdd}

.control
save i(vout)

* CODES 1 TO 31: CURRENT INTO 0 V, AND THE CONDUCTANCE FROM 0 TO 300 MV
let code = 1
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
  dc vout 0 0.3 0.15
  let i_na = 1e9*i(vout)[0]
  let g_ns = 1e9*(i(vout)[2] - i(vout)[0])/0.3
  echo "dac_code{$&code}_na = $&i_na"
  echo "dac_code{$&code}_ns = $&g_ns"
  destroy
  let code = code + 1
end
.endc
.end
