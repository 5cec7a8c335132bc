dac_drive: make-before-break overlap at START and STOP, stop delay and the stop latch, into the DAC array
.include ../cells/dac_drive.spice
.include ../cells/bias.spice
.include ../cells/dac_array.spice

* NODE SHUNT
* At ss_cold the drive's load, the nine-segment array with its bias, left the transient in
* gmin stepping for longer than the bench may take. 1 TOhm from every node to ground, as in
* the front end, lets it converge.
.option rshunt=1e12

.param redge=1k
.csparam vdd_cs={vdd}

* DAC DRIVE
* All bits set into the DAC array itself, biased by its own bias cell, with STOPI given a
* comparator-like edge. STOPI falls again at 300 ns while START is still high, as it does
* when RAMP sags back, and every D must stay low.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vstart startsrc 0 pwl(0 0 100n 0 100.2n {vdd})
vstop stopsrc 0 pwl(0 0 200n 0 200.3n {vdd} 300n {vdd} 300.3n 0)
rstart startsrc start {redge}
rstop stopsrc stopi {redge}
xdrv vddd 0 vddd vddd vddd vddd vddd start stopi d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 dac_drive
rdacref dacref 0 338k
xdacbias vdd 0 dacref dacvbp dacvbpc dacvbpcmp bias
xdac vdd 0 dacvbp dacvbpc d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 dacout dac_array
vdacout dacout 0 0.3

.control
save i(vddd) stopi start d4 db4 d3 db3 d2 db2 d1 db1 d0 db0
let half = 0.5*vdd_cs
set half = "$&half"
tran 0.5n 850n

* DRIVE TIMING
* Each bit's overlap is the time between its two lines' mid-rail crossings, the line that
* turns a side on first (make before break); the drive's idle current is taken after STOP.
meas tran tstop when v(stopi)=$half rise=1
meas tran tstart when v(start)=$half rise=1
let stop_delay = 0
let overlap_stop = 1
let overlap_start = 1
let held_high = 0
foreach bit 0 1 2 3 4
  meas tran d_late find v(d$bit) at=400n
  let held_high = d_late gt held_high ? d_late : held_high
  meas tran dfall when v(d$bit)=$half fall=1
  meas tran dbrise when v(db$bit)=$half rise=1
  meas tran drise when v(d$bit)=$half rise=1
  meas tran dbfall when v(db$bit)=$half fall=1
  let delay = dfall - tstop
  let stop_delay = delay gt stop_delay ? delay : stop_delay
  let overlap = dbrise - dfall
  let overlap_stop = overlap lt overlap_stop ? overlap : overlap_stop
  let overlap = drise - dbfall
  let overlap_start = overlap lt overlap_start ? overlap : overlap_start
end
meas tran idrive avg i(vddd) from=600n to=850n
let stop_delay_ns = 1e9*stop_delay
let overlap_stop_ps = 1e12*overlap_stop
let overlap_start_ps = 1e12*overlap_start
let drive_idle_na = -1e9*idrive
let d_after_stop_mv = 1e3*held_high
print stop_delay_ns overlap_stop_ps overlap_start_ps drive_idle_na d_after_stop_mv
.endc
.end
