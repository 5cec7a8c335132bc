SuccessiveRampCapMeter front end, three ramps at code 20 run by the sequencer, with the MEMS model stepped by cx_step
.include ../cells/capmeter.spice

* Some mismatch draws at ss_cold leave nodes held by off devices alone, and the
* operating point then fails with every node at nan, gmin stepping or not. A 1 TOhm
* shunt on every node settles it. At RAMP it draws 0.3 pA at the threshold, a current
* that depends on the ramp voltage alone and so cancels in the ratio.
.option rshunt=1e12

.param cx_step=0
.param rext=338k
.param cp=1p croute=100f cx0=500f
.param tclk=100n trise=2n
.param warmup=4
.param trelease=20n
* A run ends three cycles after DONE rises (RUN LENGTH below). tstop bounds a run whose
* DONE never comes: at ss_cold, the slowest corner, DONE rises 3.5 cycles before it (+50 fF).
.param tstop={(warmup+51)*tclk}
.param theld={3*tclk}
.csparam vdd_cs={vdd}
.csparam tstop_cs={tstop}
.csparam trise_cs={trise}
.csparam cx_cs={cx0+cx_step}
.csparam warmup_cs={warmup}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvref vref_src 0 0.3
rvref vref_src vref 1k
cvref vref 0 10p
rref ref 0 {rext}

* CLOCK AND TESTER RESET
vclk clk_src 0 pulse(0 {vdd} {tclk/2} {trise} {trise} {tclk/2-trise} {tclk})
rclk clk_src clk_in 1k
xbclk clk clk_in vddb 0 sg13g2_buf_2
vrstn rstn_src 0 pwl(0 0 {trelease} 0 {trelease+trise} {vdd})
ain [clk rstn_src stop] [clk_d rstn_d stop_d] seqin
.model seqin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* The wrapper adds the tester's GO, one cycle after READY. The delay stands for the
* clock to output of the synthesised flops.
aseq [clk_d rstn_d stop_d] [rstb_d selr_d selx_d start_d done_d err_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./frontend_cosim.vvp"] delay=0.5n
arst [rstb_d] [rst_src] rstout
.model rstout dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise={trise} t_fall={trise}
aphase [selr_d selx_d start_d] [selr_src selx_src start_src] phaseout
.model phaseout dac_bridge out_low=0 out_high={vdd} t_rise={trise} t_fall={trise}
aflag [done_d err_d] [done err] flagout
.model flagout dac_bridge out_low=0 out_high={vdd} t_rise={trise} t_fall={trise}

* RUN LENGTH
* HELD follows DONE by three cycles, by which the tester has read DONE and ERR, and the
* transient stops when it rises, which saves about 14% of a run at tt.
aheld done_d held_d doneheld
.model doneheld d_buffer rise_delay={theld} fall_delay=1n
aheldout [held_d] [held] flagout

* PHASE PINS (through kit buffers)
rrst rst_src rst_in 1k
rstart start_src start_in 1k
rselr selr_src selr_in 1k
rselx selx_src selx_in 1k
xbrst rst rst_in vddb 0 sg13g2_buf_2
xbstart start start_in vddb 0 sg13g2_buf_2
xbselr selr selr_in vddb 0 sg13g2_buf_2
xbselx selx selx_in vddb 0 sg13g2_buf_2

* CODE 20 (static pins tied through kit tie-offs)
xcode4 code4 vddb 0 sg13g2_tiehi
xcode2 code2 vddb 0 sg13g2_tiehi
xcode3 code3 vddb 0 sg13g2_tielo
xcode1 code1 vddb 0 sg13g2_tielo
xcode0 code0 vddb 0 sg13g2_tielo

* DEVICE UNDER TEST
xdut vdd 0 ref vref ramp cx reftop dumtop code4 code3 code2 code1 code0 rst selr selx start stop capmeter

* LOADS: Cp, MEMS model and its routing, matched dummy routing, STOP pin
ccp ramp 0 {cp}
ccx cx 0 {cx0+cx_step}
crcx cx 0 {croute}
crref reftop 0 {croute}
crdum dumtop 0 {croute}
cstop stop 0 1p

.control
* SEQUENCER BUILD
* signoff replaces $ROOT in the deck's text by the project's root before ngspice reads it
* (a text substitution, not an environment variable), and a command that runs this deck
* must do the same. Without it ngspice prints an error, as it does for a failed compile,
* and a missing compiled file leaves d_cosim with mismatched port counts. signoff voids
* the run on each of these. d_cosim loads the file when the transient starts and cannot
* load it twice, so the deck runs one analysis only.
shell rm -f frontend_cosim.vvp
* The sequencer instantiates the kit's clock gate, so the kit's cell models are read as
* libraries. Icarus prints a "sorry" line for each of their edge-sensitive ifnone paths.
shell iverilog -g2012 -o frontend_cosim.vvp -Pfrontend_cosim.WARMUP=$&warmup_cs -l $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v -l $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v $ROOT/benches/cosim/frontend_cosim.sv $ROOT/rtl/sequencer.sv || echo "Error: the sequencer did not compile"

* XSPICE devices make ngspice cut trtol to 1. It is set back to ngspice's default of 7,
* as in the benches without them, which saves about a sixth of the run's time.
set xtrtol=7
save v(ramp) v(start) v(stop) i(vdd) v(done) v(err) v(xdut.vbp) v(held)
let vmid = vdd_cs/2
stop when v(held) > $&vmid
tran 0.5n $&tstop_cs

* EDGES
meas tran start_rise0 when v(start)=$&vmid rise=1
meas tran start_rise1 when v(start)=$&vmid rise=2
meas tran start_rise2 when v(start)=$&vmid rise=3
meas tran stop_rise0 when v(stop)=$&vmid rise=1
meas tran stop_rise1 when v(stop)=$&vmid rise=2
meas tran stop_rise2 when v(stop)=$&vmid rise=3
meas tran stop_at_start0 find v(stop) at=$&start_rise0
meas tran stop_at_start1 find v(stop) at=$&start_rise1
meas tran stop_at_start2 find v(stop) at=$&start_rise2
meas tran ramp_peak max v(ramp)

* VBP'S STEP AT EACH START
* D and DB swing at START, and any difference in their coupling to VBP kicks the filtered
* bias once a phase. Each step is VBP's mean from 5 to 25 ns after START less its mean over
* the 20 ns before START, the largest of the three phases. The make-before-break overlap
* leaves a spike of under 2 ns at the edges, whose charge returns once both lines have
* swung, so the means start 5 ns after the edge. They end before RAMP has risen far,
* because RAMP couples to VBPC and through it to VBP by a voltage that follows RAMP alone.
let vbp_step_uv = 0
foreach k 0 1 2
  let early = start_rise$k - 25e-9
  let late = start_rise$k - 5e-9
  meas tran vbp_before$k avg v(xdut.vbp) from=$&early to=$&late
  let early = start_rise$k + 5e-9
  let late = start_rise$k + 25e-9
  meas tran vbp_after$k avg v(xdut.vbp) from=$&early to=$&late
  let step = abs(vbp_after$k - vbp_before$k)*1e6
  if step gt vbp_step_uv
    let vbp_step_uv = step
  end
end
print vbp_step_uv

* START to STOP of each phase, as the tester times it. meas prints seven digits, so
* the intervals are measured here rather than taken from edges 100 us into a run.
meas tran crossing0 trig v(start) val=$&vmid rise=1 targ v(stop) val=$&vmid rise=1
meas tran crossing1 trig v(start) val=$&vmid rise=2 targ v(stop) val=$&vmid rise=2
meas tran crossing2 trig v(start) val=$&vmid rise=3 targ v(stop) val=$&vmid rise=3

* SEQUENCER OUTCOME, at the run's end less one edge time
let tlast = time[length(time) - 1] - trise_cs
meas tran done_rise when v(done)=$&vmid rise=1
meas tran done_end find v(done) at=$&tlast
meas tran err_end find v(err) at=$&tlast

* SUPPLY CURRENT (one measurement, first START to DONE)
meas tran idd_avg avg i(vdd) from=start_rise0 to=done_rise
let idd_ua = -idd_avg*1e6

* CREF AND CX OF THIS RUN
* Cref is read from the circuit's own capacitor element, so that under mismatch it is the
* draw that the ramps saw.
let cref_f = @c.xdut.xswitch.xcref.c1[capacitance]
let cx_f = cx_cs
print idd_ua cref_f cx_f
.endc
.end
