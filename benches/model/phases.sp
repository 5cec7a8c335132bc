Capacitance at RAMP in each phase while the DAC ramps, from the front end with RAMP swept by a probe
.include ../../cells/capmeter.spice

* NODE SHUNT
* At ss_cold the nine-segment units left this deck in gmin stepping for longer than the bench
* may take. 1 TOhm from every node to ground, as in the front end, lets it converge; at RAMP it
* draws 0.3 pA at the threshold.
.option rshunt=1e12

.param cx_step=0
.param rext=338k
.param cp=1p croute=100f cx0=500f
.param tblock=580n tlevel=80n tfirst=60n sweep=1e6 swing=10m
.param v0=0.025 v1=0.075 v2=0.125 v3=0.175 v4=0.225 v5=0.275
.csparam tblock_cs={tblock}
.csparam tlevel_cs={tlevel}
.csparam tfirst_cs={tfirst}
.csparam sweep_cs={sweep}
.csparam swing_cs={swing}
.csparam tstop_cs={3*tblock}
.csparam vdd_cs={vdd}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvref vref_src 0 0.3
rvref vref_src vref 1k
cvref vref 0 10p
rref ref 0 {rext}

* PHASE PINS THROUGH KIT BUFFERS
* RST stays low and START rises once, so the array feeds RAMP throughout. Each block of
* tblock selects one far net, and the probe sweeps RAMP up and down through six levels.
vrst rst_src 0 0
vstart start_src 0 pwl(0 0 10n 0 12n {vdd})
vselr selr_src 0 pwl(0 0 {tblock} 0 {tblock+2n} {vdd} {2*tblock} {vdd} {2*tblock+2n} 0)
vselx selx_src 0 pwl(0 0 {2*tblock} 0 {2*tblock+2n} {vdd})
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
* The probe sweeps RAMP at the ramp's own rate, up and then down through each level, and
* carries the array's current as well. The current difference at equal voltage is 2 C dV/dt.
* It starts at mid-ramp, because with RAMP held near 0 V the operating point fails at ss_cold.
vprobe ramp 0 pwl(0 {v3} 20n {v3}
+ {0*tblock+tfirst+0*tlevel} {v0-swing} {0*tblock+tfirst+0*tlevel+2*swing/sweep} {v0+swing} {0*tblock+tfirst+0*tlevel+4*swing/sweep} {v0-swing}
+ {0*tblock+tfirst+1*tlevel} {v1-swing} {0*tblock+tfirst+1*tlevel+2*swing/sweep} {v1+swing} {0*tblock+tfirst+1*tlevel+4*swing/sweep} {v1-swing}
+ {0*tblock+tfirst+2*tlevel} {v2-swing} {0*tblock+tfirst+2*tlevel+2*swing/sweep} {v2+swing} {0*tblock+tfirst+2*tlevel+4*swing/sweep} {v2-swing}
+ {0*tblock+tfirst+3*tlevel} {v3-swing} {0*tblock+tfirst+3*tlevel+2*swing/sweep} {v3+swing} {0*tblock+tfirst+3*tlevel+4*swing/sweep} {v3-swing}
+ {0*tblock+tfirst+4*tlevel} {v4-swing} {0*tblock+tfirst+4*tlevel+2*swing/sweep} {v4+swing} {0*tblock+tfirst+4*tlevel+4*swing/sweep} {v4-swing}
+ {0*tblock+tfirst+5*tlevel} {v5-swing} {0*tblock+tfirst+5*tlevel+2*swing/sweep} {v5+swing} {0*tblock+tfirst+5*tlevel+4*swing/sweep} {v5-swing}
+ {1*tblock+tfirst+0*tlevel} {v0-swing} {1*tblock+tfirst+0*tlevel+2*swing/sweep} {v0+swing} {1*tblock+tfirst+0*tlevel+4*swing/sweep} {v0-swing}
+ {1*tblock+tfirst+1*tlevel} {v1-swing} {1*tblock+tfirst+1*tlevel+2*swing/sweep} {v1+swing} {1*tblock+tfirst+1*tlevel+4*swing/sweep} {v1-swing}
+ {1*tblock+tfirst+2*tlevel} {v2-swing} {1*tblock+tfirst+2*tlevel+2*swing/sweep} {v2+swing} {1*tblock+tfirst+2*tlevel+4*swing/sweep} {v2-swing}
+ {1*tblock+tfirst+3*tlevel} {v3-swing} {1*tblock+tfirst+3*tlevel+2*swing/sweep} {v3+swing} {1*tblock+tfirst+3*tlevel+4*swing/sweep} {v3-swing}
+ {1*tblock+tfirst+4*tlevel} {v4-swing} {1*tblock+tfirst+4*tlevel+2*swing/sweep} {v4+swing} {1*tblock+tfirst+4*tlevel+4*swing/sweep} {v4-swing}
+ {1*tblock+tfirst+5*tlevel} {v5-swing} {1*tblock+tfirst+5*tlevel+2*swing/sweep} {v5+swing} {1*tblock+tfirst+5*tlevel+4*swing/sweep} {v5-swing}
+ {2*tblock+tfirst+0*tlevel} {v0-swing} {2*tblock+tfirst+0*tlevel+2*swing/sweep} {v0+swing} {2*tblock+tfirst+0*tlevel+4*swing/sweep} {v0-swing}
+ {2*tblock+tfirst+1*tlevel} {v1-swing} {2*tblock+tfirst+1*tlevel+2*swing/sweep} {v1+swing} {2*tblock+tfirst+1*tlevel+4*swing/sweep} {v1-swing}
+ {2*tblock+tfirst+2*tlevel} {v2-swing} {2*tblock+tfirst+2*tlevel+2*swing/sweep} {v2+swing} {2*tblock+tfirst+2*tlevel+4*swing/sweep} {v2-swing}
+ {2*tblock+tfirst+3*tlevel} {v3-swing} {2*tblock+tfirst+3*tlevel+2*swing/sweep} {v3+swing} {2*tblock+tfirst+3*tlevel+4*swing/sweep} {v3-swing}
+ {2*tblock+tfirst+4*tlevel} {v4-swing} {2*tblock+tfirst+4*tlevel+2*swing/sweep} {v4+swing} {2*tblock+tfirst+4*tlevel+4*swing/sweep} {v4-swing}
+ {2*tblock+tfirst+5*tlevel} {v5-swing} {2*tblock+tfirst+5*tlevel+2*swing/sweep} {v5+swing} {2*tblock+tfirst+5*tlevel+4*swing/sweep} {v5-swing})

.control
save i(vprobe) v(stop)
tran 0.2n $&tstop_cs
meas tran stop_high max v(stop)
print stop_high
let rise = 2*swing_cs/sweep_cs
foreach phase 0 1 2
  foreach level 0 1 2 3 4 5
    let base = $phase*tblock_cs + tfirst_cs + $level*tlevel_cs
    let up_from = base + 0.25*rise
    let up_to = base + 0.75*rise
    let down_from = base + 1.25*rise
    let down_to = base + 1.75*rise
    meas tran i_up avg i(vprobe) from=$&up_from to=$&up_to
    meas tran i_down avg i(vprobe) from=$&down_from to=$&down_to
    let c_ff = 1e15*abs(i_up - i_down)/(2*sweep_cs)
    let i_na = 0.5e9*(i_up + i_down)
    echo "c_phase{$phase}_$level = $&c_ff"
    echo "i_phase{$phase}_$level = $&i_na"
  end
end
.endc
.end
