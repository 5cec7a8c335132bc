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

* NODE SHUNT AND CODE SOURCES
* One DC sweep steps the code, the bits moving linearly between codes, half a code a step,
* with 1 TOhm from every node to ground, as in the dac bench: an operating point from
* scratch at each code takes gmin stepping with the nine-segment units. The shunt at OUT
* takes 1 pS from the current into VOUT, which is put back below.
.option rshunt=1e12
vcode code 0 1
.include ../code_bits.inc

.control
save i(vout)

* CODES 1 TO 31: CURRENT INTO 0 V, AND THE CONDUCTANCE FROM 0 TO 300 MV
dc vcode 1 31 0.5 vout 0 0.3 0.15
let iout = i(vout)
let points = length(iout)/3
let code = 1
while code < 32
  let low = 2*(code - 1)
  let high = low + 2*points
  let i_na = 1e9*iout[low]
  let g_ns = 1e9*(iout[high] - iout[low])/0.3 + 1e-3
  echo "dac_code{$&code}_na = $&i_na"
  echo "dac_code{$&code}_ns = $&g_ns"
  let code = code + 1
end
.endc
.end
