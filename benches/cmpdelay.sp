Comparator delay against ramp slope
.include ../cells/bias.spice
.include ../cells/comparator.spice

.param vref=0.3 slow=0.6e6 mid=0.67e6 fast=1.0e6
.param rext=338k

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vdd3 vdd3 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs inn 1k
cref inn 0 10p

* BIAS CELLS
* Each copy has its own bias cell and R_ext, as in the front end, so its
* tail follows I_REF over the corners.
rext1 ref1 0 {rext}
xbias1 vdd 0 ref1 vbp1 vbpc1 vbpcmp1 bias
xwvbpcmp1 vbpcmp1 0 cparasitic c=10f
rext2 ref2 0 {rext}
xbias2 vdd 0 ref2 vbp2 vbpc2 vbpcmp2 bias
xwvbpcmp2 vbpcmp2 0 cparasitic c=10f
rext3 ref3 0 {rext}
xbias3 vdd 0 ref3 vbp3 vbpc3 vbpcmp3 bias
xwvbpcmp3 vbpcmp3 0 cparasitic c=10f

* SLOW AND FAST COPIES
vslow rs 0 pwl(0 0 10n 0 {10n + 0.35/slow} 0.35)
rslow rs inp1 1k
xdut1 vdd 0 inp1 inn vbpcmp1 stop1 stopi1 comparator
cstop1 stop1 0 1p
cstopi1 stopi1 0 10f

vfast rf 0 pwl(0 0 10n 0 {10n + 0.35/fast} 0.35)
rfast rf inp2 1k
xdut2 vdd 0 inp2 inn vbpcmp2 stop2 stopi2 comparator
cstop2 stop2 0 1p
cstopi2 stopi2 0 10f

* TRIP COPY
* It finds the DC trip in a sweep, then times the 0.67 V/us ramp through its
* two stages. It has its own supply for its current and its own VREF source,
* so the kickback at inn3 is one comparator's. Its pin is left undecoupled, so
* the kickback is read through the bare 1 kOhm, the harder case.
vref3 vrefs3 0 {vref}
rref3 vrefs3 inn3 1k
vsweep rw 0 dc {vref} pwl(0 0 10n 0 {10n + 0.35/mid} 0.35)
rsweep rw inp3 1k
xdut3 vdd3 0 inp3 inn3 vbpcmp3 stop3 stopi3 comparator
cstop3 stop3 0 1p
cstopi3 stopi3 0 10f

.control
save v(vdd) v(inp1) v(inp2) v(inp3) v(inn3) v(stop1) v(stop2) v(xdut3.out1) v(xdut3.out1b) v(xdut3.out2) v(xdut3.tail) i(vdd3) @n.xdut3.xtail.nsg13_lv_pmos[vdss] @n.xdut3.xinn.nsg13_lv_pmos[vdss]

* MARGINS AT THE TRIP AND AT THE INPUT RANGE ENDS
op
let tail_mid_mv = 1000*(v(vdd) - v(xdut3.tail) - @n.xdut3.xtail.nsg13_lv_pmos[vdss])
let pair_margin_mv = 1000*(v(xdut3.tail) - v(xdut3.out1) - @n.xdut3.xinn.nsg13_lv_pmos[vdss])
print tail_mid_mv pair_margin_mv
set tail_mid = "$&tail_mid_mv"
alter vsweep dc = 0
op
let tail_low_mv = 1000*(v(vdd) - v(xdut3.tail) - @n.xdut3.xtail.nsg13_lv_pmos[vdss])
print tail_low_mv
set tail_low = "$&tail_low_mv"
alter vsweep dc = 0.35
op
let tail_high_mv = 1000*(v(vdd) - v(xdut3.tail) - @n.xdut3.xtail.nsg13_lv_pmos[vdss])
let lower = ($tail_low + $tail_mid - abs($tail_low - $tail_mid))/2
let tail_margin_mv = (lower + tail_high_mv - abs(lower - tail_high_mv))/2
print tail_high_mv tail_margin_mv
alter vsweep dc = 0.3

* OWN TRIP POINT, FIRST STAGE'S CROSSING AND THE RANGE ENDS
dc vsweep 0 0.45 0.1m
meas dc vtrip find v(inp3) when v(xdut3.out2)=vdd/2
meas dc vcross find v(inp3) when v(xdut3.out1)=v(xdut3.out1b)
meas dc out2_low_v find v(xdut3.out2) at=0
meas dc out2_high_v find v(xdut3.out2) at=0.35
let trip_offset_mv = 1000*(vtrip - 0.3)
let cross_offset_mv = 1000*(vcross - 0.3)
print trip_offset_mv cross_offset_mv
set trip = $&vtrip
set cross = $&vcross

* RAMPS, TIMED FROM THE OWN TRIP
tran 0.1n 640n
meas tran idle_a avg i(vdd3) from=20n to=200n
meas tran idle_high_a avg i(vdd3) from=580n to=640n
meas tran stop_start_v find v(stop1) at=5n
meas tran inn_max max v(inn3) from=100n to=640n
meas tran inn_min min v(inn3) from=100n to=640n
let idle_ua = -1e6*idle_a
let idle_high_ua = -1e6*idle_high_a
let current_ua = (idle_ua + idle_high_ua + abs(idle_ua - idle_high_ua))/2
let kickback_mv = 1000*(abs(inn_max - 0.3) + abs(inn_min - 0.3) + abs(abs(inn_max - 0.3) - abs(inn_min - 0.3)))/2
print idle_ua idle_high_ua current_ua stop_start_v kickback_mv
meas tran tin1 when v(inp1)=$trip rise=1
meas tran tout1 when v(stop1)=vdd/2 rise=1
meas tran tin2 when v(inp2)=$trip rise=1
meas tran tout2 when v(stop2)=vdd/2 rise=1
meas tran tin3 when v(inp3)=$cross rise=1
meas tran tcross3 when v(xdut3.out1)=v(xdut3.out1b) rise=1
meas tran tout3 when v(xdut3.out2)=vdd/2 rise=1
let delay_06_ns = 1e9*(tout1 - tin1)
let delay_10_ns = 1e9*(tout2 - tin2)
let delay_change_ns = delay_06_ns - delay_10_ns
let tau_ns = 1e9*(tcross3 - tin3)
let decision_ns = 1e9*(tout3 - tcross3)
print delay_06_ns delay_10_ns delay_change_ns tau_ns decision_ns
.endc
.end
