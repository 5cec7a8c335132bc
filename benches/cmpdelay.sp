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
* tail follows I_REF over the corners and kickback stays within one copy.
rext1 ref1 0 {rext}
xbias1 vdd 0 ref1 vbp1 vbpc1 vbpcmp1 bias
xwvbpcmp1 vbpcmp1 0 cparasitic c=10f
rext2 ref2 0 {rext}
xbias2 vdd 0 ref2 vbp2 vbpc2 vbpcmp2 bias
xwvbpcmp2 vbpcmp2 0 cparasitic c=10f
rext3 ref3 0 {rext}
xbias3 vdd 0 ref3 vbp3 vbpc3 vbpcmp3 bias
xwvbpcmp3 vbpcmp3 0 cparasitic c=10f

* SLOW, FAST AND TRIP COPIES
* The third copy finds the DC trip in a sweep, then times the 0.67 V/us ramp
* to its stage-2 output. It has its own supply for the idle current.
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

vsweep rw 0 dc {vref} pwl(0 0 10n 0 {10n + 0.35/mid} 0.35)
rsweep rw inp3 1k
xdut3 vdd3 0 inp3 inn vbpcmp3 stop3 stopi3 comparator
cstop3 stop3 0 1p
cstopi3 stopi3 0 10f

.control

* TAIL MARGIN, BOTH INPUTS AT VREF
save v(vdd) v(inp1) v(inp2) v(inp3) v(stop1) v(stop2) v(xdut3.out2) v(xdut3.tail) i(vdd3) @n.xdut3.xtail.nsg13_lv_pmos[vdss] @n.xdut3.xtail.nsg13_lv_pmos[ids]
op
let tail_margin_mv = 1000*(v(vdd) - v(xdut3.tail) - @n.xdut3.xtail.nsg13_lv_pmos[vdss])
let tail_ua = 1e6*abs(@n.xdut3.xtail.nsg13_lv_pmos[ids])
print tail_margin_mv tail_ua

* OWN TRIP POINT
dc vsweep 0.15 0.45 50u
meas dc vtrip find v(inp3) when v(xdut3.out2)=vdd/2
let trip_offset_mv = 1000*(vtrip - 0.3)
print trip_offset_mv
set trip = $&vtrip

* RAMPS, TIMED FROM THE OWN TRIP
tran 0.1n 640n
meas tran idle_a avg i(vdd3) from=20n to=200n
meas tran idle_high_a avg i(vdd3) from=580n to=640n
meas tran stop_start_v find v(stop1) at=5n
let idle_ua = -1e6*idle_a
let idle_high_ua = -1e6*idle_high_a
print idle_ua idle_high_ua stop_start_v
meas tran tin1 when v(inp1)=$trip rise=1
meas tran tout1 when v(stop1)=vdd/2 rise=1
meas tran tin2 when v(inp2)=$trip rise=1
meas tran tout2 when v(stop2)=vdd/2 rise=1
meas tran tin3 when v(inp3)=$trip rise=1
meas tran tout3 when v(xdut3.out2)=vdd/2 rise=1
let delay_06_ns = 1e9*(tout1 - tin1)
let delay_10_ns = 1e9*(tout2 - tin2)
let delay_change_ns = delay_06_ns - delay_10_ns
let tr_ns = 1e9*(tout3 - tin3)
print delay_06_ns delay_10_ns delay_change_ns tr_ns
.endc
.end
