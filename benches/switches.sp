switches: on-resistance, far-net balance, injected charge, leakage into RAMP
.include ../cells/switches.spice

.param redge=1k
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}
vvref vref 0 0.3

* ON-RESISTANCE
* 1 mV across the selected path at 0.3 V, and across the reset path at 0 V
vron vron 0 0.3
vfar vfar 0 0.299
vrst0 vrst0 0 1m
xron0 vdd 0 vref vron ron0r ron0x dumtop0 0 0 0 switches
vdum0 dumtop0 vfar 0
xron1 vdd 0 vref vron reftop1 ron1x ron1d 0 vdd 0 switches
vref1 reftop1 vfar 0
xron2 vdd 0 vref vron ron2r cx2 ron2d 0 0 vdd switches
vcx2 cx2 vfar 0
xronr vdd 0 vref vrst0 ronrr ronrx ronrd vdd 0 0 switches

* FAR-NET CAPACITANCE
* Each select state alone with RAMP at 0.15 V and no load on the far pins, beside a copy of Cref
vac vac 0 dc 0.15 ac 1
vac0 vac0 vac 0
xac0 vdd 0 vref vac0 ac0r ac0x ac0d 0 0 0 switches
vac1 vac1 vac 0
xac1 vdd 0 vref vac1 ac1r ac1x ac1d 0 vdd 0 switches
vac2 vac2 vac 0
xac2 vdd 0 vref vac2 ac2r ac2x ac2d 0 0 vdd switches
vacc vacc vac 0
xcref vacc 0 cap_cmim w=18.2u l=18.2u

* RESET RELEASE IN EACH PHASE
* RAMP floats on Cp after RST falls, and its step times the total load is the injected charge.
* VREF comes through the front end's 1 kOhm and 10 pF, since the far nets rise from it.
vrst rstsrc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0
+ 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0 600n 0 600.2n {vdd})
vselr selrsrc 0 pwl(0 0 250n 0 250.2n {vdd} 450n {vdd} 450.2n 0)
vselx selxsrc 0 pwl(0 0 470n 0 470.2n {vdd} 650n {vdd} 650.2n 0)
rrst rstsrc rst {redge}
rselr selrsrc selr {redge}
rselx selxsrc selx {redge}
vtrref trref_src 0 0.3
rtrref trref_src trref 1k
ctrref trref 0 10p
xtr vdd 0 trref ramp reftop cx dumtop rst selr selx switches
cpramp ramp 0 1p
cxmems cx 0 500f

* SELECT CHANGE
* RAMP is held at 0 V with RST low, and the charge through the meter is what a select change
* injects. VREF is tied to VSS, so the far nets rest at VSS as they do while RST is high.
vselq selqsrc 0 pwl(0 0 700n 0 700.2n {vdd} 800n {vdd} 800.2n 0)
rselq selqsrc selq {redge}
vmeter rampq 0 0
xq vdd 0 0 rampq reftopq cxq dumtopq 0 selq 0 switches

* LEAKAGE INTO RAMP
* One instance with RST low is set to each phase's selects in turn while RAMP is swept from 0 to
* 0.3 V, so that under mismatch every phase sees the same devices. Each path's own current is
* read from its select gate's devices, which is valid while the cell is a schematic. The kit's
* model gives ids from the higher terminal, here the far net, so it flows into RAMP.
vlkramp lkramp 0 0
vlkselr lkselr 0 0
vlkselx lkselx 0 0
xlk vdd 0 vref lkramp lkref lkcx lkdum 0 lkselr lkselx switches

.control
save ramp i(vmeter)
save i(vdum0) i(vref1) i(vcx2) i(vrst0) i(vac0) i(vac1) i(vac2) i(vacc)
save i(vlkramp) @n.xlk.xrefsn.nsg13_lv_nmos[ids] @n.xlk.xrefsp.nsg13_lv_pmos[ids]
save @n.xlk.xcxsn.nsg13_lv_nmos[ids] @n.xlk.xcxsp.nsg13_lv_pmos[ids]
save @n.xlk.xdumsn.nsg13_lv_nmos[ids] @n.xlk.xdumsp.nsg13_lv_pmos[ids]

* leakage into RAMP, each phase, averaged over the sweep by its trapezoidal integral
dc vlkramp 0 0.3 10m
let q = integ(i(vlkramp))
let leak0_na = 1e9*q[length(q)-1]/0.3
let q = integ(@n.xlk.xrefsn.nsg13_lv_nmos[ids] + @n.xlk.xrefsp.nsg13_lv_pmos[ids])
let ioff_reftop_na = 1e9*q[length(q)-1]/0.3
let q = integ(@n.xlk.xcxsn.nsg13_lv_nmos[ids] + @n.xlk.xcxsp.nsg13_lv_pmos[ids])
let ioff_cx_na = 1e9*q[length(q)-1]/0.3
print leak0_na ioff_reftop_na ioff_cx_na
alter vlkselr dc = vdd_cs
dc vlkramp 0 0.3 10m
let q = integ(i(vlkramp))
let leak1_na = 1e9*q[length(q)-1]/0.3
let q = integ(@n.xlk.xdumsn.nsg13_lv_nmos[ids] + @n.xlk.xdumsp.nsg13_lv_pmos[ids])
let ioff_dumtop_na = 1e9*q[length(q)-1]/0.3
print leak1_na ioff_dumtop_na
set leak1 = $&leak1_na
alter vlkselr dc = 0
alter vlkselx dc = vdd_cs
dc vlkramp 0 0.3 10m
let q = integ(i(vlkramp))
let leak2_na = 1e9*q[length(q)-1]/0.3
let leak_diff_na = $leak1 - leak2_na
print leak2_na leak_diff_na

* on-resistance
op
let ron_dum = 1m/abs(i(vdum0))
let ron_ref = 1m/abs(i(vref1))
let ron_cx = 1m/abs(i(vcx2))
let ron_reset = 1m/abs(i(vrst0))
let ron_select = ron_dum gt ron_ref ? ron_dum : ron_ref
let ron_select = ron_select gt ron_cx ? ron_select : ron_cx
let ron_ohm = ron_select gt ron_reset ? ron_select : ron_reset
print ron_dum ron_ref ron_cx ron_reset ron_ohm

* far-net balance at 1 MHz
ac lin 1 1meg 1meg
let cphase0 = abs(imag(i(vac0)))/(2*pi*1meg)
let cphase1 = abs(imag(i(vac1)))/(2*pi*1meg)
let cphase2 = abs(imag(i(vac2)))/(2*pi*1meg)
let cref = abs(imag(i(vacc)))/(2*pi*1meg)
let far1 = cphase1 - cref
let far_high = cphase0 gt far1 ? cphase0 : far1
let far_high = far_high gt cphase2 ? far_high : cphase2
let far_low = cphase0 lt far1 ? cphase0 : far1
let far_low = far_low lt cphase2 ? far_low : cphase2
let cref_ff = 1e15*cref
let c_ramp_ff = 1e15*cphase0
let far_mismatch_ff = 1e15*(far_high - far_low)
print cref_ff c_ramp_ff far_mismatch_ff
let load0 = @cpramp[capacitance] + cphase0
let load1 = @cpramp[capacitance] + cphase1
let load2 = @cpramp[capacitance] + @cxmems[capacitance] + cphase2
set load0 = $&load0
set load1 = $&load1
set load2 = $&load2

* injected charge
tran 0.5n 850n
meas tran v0 find v(ramp) at=99n
meas tran v0r find v(ramp) at=102n
meas tran v1 find v(ramp) at=299n
meas tran v1r find v(ramp) at=302n
meas tran v2 find v(ramp) at=499n
meas tran v2r find v(ramp) at=502n
meas tran qsel_on integ i(vmeter) from=690n to=790n
meas tran qsel_off integ i(vmeter) from=790n to=849n
let q_rst0_fc = 1e15*(v0r - v0)*$load0
let q_rst1_fc = 1e15*(v1r - v1)*$load1
let q_rst2_fc = 1e15*(v2r - v2)*$load2
let q_sel_on_fc = 1e15*qsel_on
let q_sel_off_fc = 1e15*qsel_off
print q_rst0_fc q_rst1_fc q_rst2_fc q_sel_on_fc q_sel_off_fc

.endc
.end
