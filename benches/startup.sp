Bias start-up from a supply ramp

.include ../cells/bias.spice
.include ../cells/dac_array.spice

.param rext=338k
.csparam resistor={rext}

* SUPPLY RAMP
* The array has its own supply, so VSUP carries the bias alone, R_ext included.
VSUP vdd 0 pwl(0 0 10u {vdd})
VARRAY varray 0 pwl(0 0 10u {vdd})

RREF ref 0 {rext}
xbias vdd 0 ref vbp vbpc vbpcmp bias

* CODE 20
xdut varray 0 vbp vbpc vdd 0 vdd 0 0 0 vdd 0 vdd vdd out dac_array
VOUT out 0 0.3

.control
save i(vout) i(vsup) v(ref)
tran 50n 150u 0 200n uic

* SETTLING
* The last sample outside the 1% band marks the settling time, counted from the ramp's end.
let iout = i(vout)
let final = iout[length(iout)-1]
let outside = abs(iout - final) gt 0.01*abs(final)
let settle_us = (vecmax(time*outside) - 10u)*1e6
if settle_us lt 0
  let settle_us = 0
end

* BIAS CURRENT
meas tran supply_average avg i(vsup) from=140u to=150u
let bias_ua = -supply_average*1e6
meas tran ref_voltage find v(ref) at=150u
let iref_ua = ref_voltage/resistor*1e6
let iout_final_na = final*1e9
print settle_us iout_final_na bias_ua iref_ua
.endc

.end
