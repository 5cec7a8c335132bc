Sequencer
=========

The sequencer (rtl/sequencer.sv) runs one capacitance measurement as three ramps.
For each ramp it holds RAMP in reset, closes the select of the phase, then releases the reset and raises START on the same clock edge, which lets the DAC charge the ramp.
The ramp ends when the comparator's STOP arrives through a two-flop synchroniser, or when a timeout expires.
The design is synchronous to CLK (10 MHz), with an asynchronous active-low reset.
After RST_N is released, READY waits out the bias filter's settling before a measurement is accepted.
Every register is clocked through one of four of the kit's clock gates (sg13g2_lgcp_1), so a register sees a clock edge only in the cycles where its value can change.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 10 MHz clock, whose rising edge moves every output
   * - RST_N
     - in
     - asynchronous reset, active low, which sets the idle outputs at once and clears READY
   * - GO
     - in
     - starts a measurement when sampled high in idle with READY high, and is ignored otherwise
   * - STOP
     - in
     - comparator output, asynchronous to CLK, sampled by a two-flop synchroniser
   * - RST
     - out
     - ramp reset, high in idle
   * - SELR, SELX
     - out
     - select of Cref (phase 1) and of Cx (phase 2), both low in phase 0 (Cp alone)
   * - START
     - out
     - DAC enable of the running ramp
   * - READY
     - out
     - high from the end of the warm-up until the next RST_N
   * - DONE, ERR
     - out
     - result of the last measurement, held until the next accepted GO

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Parameter
     - Product
     - Meaning
   * - WARMUP
     - 1024
     - rising edges from the release of RST_N to READY (102.4 us)
   * - RESET_CYCLES
     - 4
     - cycles of RST at the start of each phase
   * - TIMEOUT
     - 256
     - longest START, in cycles (25.6 us)

The co-simulated front end sets a short WARMUP and starts from its operating point.
The product value is checked by the testbench and used in the flow.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 14 58

   * - State
     - RST
     - START
     - Selects
     - Leaves
   * - IDLE
     - 1
     - 0
     - both low
     - on GO with READY high, to RESET of phase 0, clearing DONE and ERR
   * - RESET
     - 1
     - 0
     - of the phase
     - after RESET_CYCLES cycles, to RAMP, or to RECOVER with an error if the synchronised STOP is high
   * - RAMP
     - 0
     - 1
     - of the phase
     - on the synchronised STOP, or after TIMEOUT cycles with an error, to RECOVER
   * - RECOVER
     - 1
     - 0
     - of the phase
     - after one cycle, to RESET of the next phase, or to IDLE with DONE or ERR after phase 2 or an error

The selects change only on the edge that leaves IDLE or RECOVER, when RST has been high for at least a cycle, so the phase's select is set on the first reset cycle and no select moves while RST is low.
RST falls on the edge that raises START, so RAMP is never left floating before its ramp.
While it floated, leakage from the far nets charged it by a different amount in each phase, a charge that does not scale with the load and so does not cancel in the ratio.
Any current that flows into the closed reset switch just before START is the same in every phase and cancels.
An error ends the measurement at once, without the remaining phases.
A STOP that is already high in the last reset cycle means a stuck comparator or an open reset, so RST stays high, no ramp is started and ERR is raised.
That cycle sees STOP as it was two edges earlier, so a STOP that rises in the last two cycles before START is not flagged and ends the ramp after one or two cycles.
After a ramp, STOP must fall within three cycles of RST's rise to pass this test, against about 50 ns for the comparator.
The front-end bench checks that STOP is low at every START.

The synchronised STOP is seen by the state register on the third rising edge after STOP rises, so START stays high for 200 to 300 ns past STOP.
The tester times the rise of STOP against the rise of START in the same phase, and START's fall does not enter the result.

Timing of one measurement
-------------------------

The table counts rising edges for the typical ramps (411, 562 and 577 ns from START to STOP), as the testbench measures them.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 16 22

   * - Phase
     - RESET
     - START high
     - RECOVER
     - Cycles
   * - 0 (Cp)
     - 4
     - 7
     - 1
     - 12
   * - 1 (Cp + Cref)
     - 4
     - 8
     - 1
     - 13
   * - 2 (Cp + Cx)
     - 4
     - 8
     - 1
     - 13

DONE rises 38 cycles (3.8 us) after the edge that takes GO.
A ramp of code 1 at ss_cold (about 11 us for Cp and 15 us with Cref) keeps START high for 113, 153 and 157 cycles, well inside the timeout of 256.

Clock gating
------------

The registers fall into four groups, each behind its own clock gate.
The gate latches its enable while CLK is low and passes the next rising edge only if the enable was high.
The enables are decoded from the registers themselves, so they are known as soon as RST_N has set the registers.

.. list-table::
   :header-rows: 1
   :widths: 12 34 24 30

   * - Gate
     - Registers
     - Enable
     - Clocked
   * - warm_gate
     - warm-up counter (10 bits), READY
     - READY low
     - through the warm-up, never after it
   * - run_gate
     - STOP synchroniser (2), phase counter bits 0 to 2
     - state other than IDLE
     - every cycle of a measurement
   * - step_gate
     - state (2), phase (2), error flag, RST, SELR, SELX, START, DONE, ERR
     - next state differs from the state
     - on each change of state, 4 times a phase
   * - carry_gate
     - phase counter bits 3 to 7
     - next value of those bits differs
     - on a carry out of bit 2 and on the clear after it, so never in a typical ramp

The phase counter returns to zero on the edge that leaves RESET or RAMP, and its low bits are also cleared in RECOVER, so every count starts at zero.
The synchroniser is clocked from the first reset cycle, so by the last reset cycle it has flushed whatever it held in idle.
The state register moves only on a change of state, and every output changes only with the state.
In idle after the warm-up no register is clocked at all, and only the gates and the root of the clock tree see CLK.

The counters are one bit shorter than before the gating, since they hold WARMUP - 1 and TIMEOUT - 1 at most, which leaves 32 flip-flops with the two-bit state register.
In the supply bench's measurement at tt, from the first START to DONE (34 cycles), the five registers behind run_gate are clocked 34 times, the eleven behind step_gate 8 times, and the others never.
That is 258 register clock edges, about 7.6 registers clocked in every cycle on average, against 35 without the gates.

Logic current
~~~~~~~~~~~~~

The supply bench (``capmeter/supply.py``) runs the routed netlist of the stock flow (below) in a gate-level Icarus simulation with the kit's cell models.
It runs flow/seqflow.sh in its own run folder, beside the front end's transient, so the netlist always comes from the RTL of that run, and it stops if the netlist or its SPEF is missing or older than the RTL.
The gate-level run must give the same outputs at every falling clock edge as the RTL in the same testbench, and its window from the first START to DONE must match the front end's within half a cycle.
It repeats the front end's measurement, with STOP rising after each START by that phase's interval from the transistor run.
OpenSTA then reads the netlist, its parasitics (SPEF), the typical Liberty (1.2 V, 25 C) and the switching of the netlist from the first START to DONE, and reports the power.
The root clock net takes its activity from the 10 MHz clock, and every other net, the gated clocks included, from the simulation.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Logic current over one measurement
     - Without gates
     - Gated, sg13g2_buf_4 tree
     - Gated, sg13g2_buf_1 tree
   * - flip-flops and latches (sequential)
     - 18.40 uA
     - 5.04 uA
     - 5.01 uA
   * - clock tree and clock gates (clock)
     - 5.53 uA
     - 4.20 uA
     - 2.67 uA
   * - gates and hold buffers (combinational)
     - 1.24 uA
     - 1.54 uA
     - 1.46 uA
   * - total
     - 25.17 uA
     - 10.78 uA
     - 9.14 uA

The last column is the design as it stands, from ``signoff sim signoff/capmeter.toml supply --corner tt --at cx_step=0 --samples 0`` on the working tree, where the front end's intervals were 412.9, 563.0 and 563.2 ns.
The middle column is the same bench on the working tree before CTS_BUF_LIST was set.
The first column is the RTL before the gates (commit 33a9534) with that commit's flow settings, run by hand through the bench's own functions with the same intervals.
All three are from the routed netlist with its SPEF and the typical Liberty.
The RTL without gates and with the sg13g2_buf_1 tree gives 22.91 uA (clock 3.51 uA) in the same way, so the gates save 13.8 uA and the smaller clock buffer 1.6 uA.
With the front end's 41.27 uA in the same run, the bench's idd_ua is 50.42 uA, which is above the supply row's 45 uA until the comparator draws less.
The supply bench's run at tt took 123 s of wall time and 206 s of CPU (262 s in an earlier run of the same tree), the front end's transient and the flow running side by side.

Clock frequency
~~~~~~~~~~~~~~~

We keep CLK at 10 MHz and gate it.
A 2.5 MHz clock with the counts rescaled (WARMUP 256, RESET_CYCLES 1, TIMEOUT 64) would bring the logic to about a quarter of the gated figure, near 2.3 uA, if each cycle took the same energy (an estimate, not run).
It would also stretch the measurement from 3.6 to 7.6 us from the first START to DONE, and from 1.4 to 2.6 us from one START to the next (the activity testbench on the RTL with typical ramps, both clocks).
START would stay high for 0.8 to 1.2 us after STOP instead of 0.2 to 0.3 us, while the stop latch holds the DAC dumped.
The co-simulated front end would then simulate about twice the time at each corner, step and sample, so the CPU time of every front-end run in CI (about 155 s now) would roughly double, and the measurement times in the README would change.
The gated design at 10 MHz takes 9.1 uA, within the logic budget of 11 to 14 uA for a measurement, so the slower clock is not taken.

Reset
-----

RST_N sets every register at once, so the outputs take their idle values without a clock.
Its release is timed in the flow like GO, against recovery and removal.
At the release every register's next value equals its reset value except bit 0 of the warm-up counter, so a release close to a clock edge can only delay READY by one cycle.
The clock gates' latches have no reset, but their enables come from registers that RST_N sets, so each latch holds a known enable after the first low phase of CLK.
READY rises on the WARMUP-th rising edge after the release, and GO is ignored until then.

Verification
------------

Both testbenches run in Icarus (``iverilog -g2012``) through ``rtl/bench/run.sh``, with the kit's cell models (sg13g2_stdcell.v and sg13g2_udp.v) read as libraries for the clock gates.
The script stops with an error when a tool is missing, the compile fails, the simulation breaks off or the summary line is absent, so such a run is never read as a pass.
They run as the command benches seqbench and seqreset of signoff/capmeter.toml, or by hand with ``make seqbench`` and ``make seqreset``.
Both ran with Icarus 13 and with Icarus 12 before RST was held until START, and with Icarus 13 since.

The self-checking testbench (rtl/bench/sequencer_tb.sv) drives the sequencer with WARMUP = 1024 against a behavioural front end (rtl/bench/frontend_model.sv).
In the model, STOP rises a set time after START rises, provided START stays high and RST low, and falls 30 ns after RST rises.
The model can also hold STOP high or never raise it.
Each measurement is checked at every falling clock edge against the sequence above: the outputs of every reset, ramp and recovery cycle, START's fall on the third edge after STOP, and the result.
In every cycle the testbench also checks that no select moves while RST is low, that the two selects are never high together, that START is never high with RST, and that RST is never low without START, which would leave RAMP floating.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checked
   * - warm-up
     - READY low for 1023 edges after the release and high from edge 1024, while GO, pulsed during the warm-up and high on the four edges up to the one that raises READY, starts nothing
   * - normal measurement
     - every output in every cycle, DONE after phase 2
   * - back-to-back
     - GO in the first idle cycle after DONE, with DONE cleared on the first reset cycle and three STOP rises
   * - GO held
     - GO high through a whole measurement changes nothing, and no second measurement follows
   * - timeout
     - STOP never rises: START high for exactly 256 cycles, then ERR without DONE
   * - after an error
     - the next measurement clears ERR and ends with DONE
   * - code 1 at ss_cold
     - ramps of 11.0, 15.0 and 15.4 us complete without a timeout
   * - timeout after a stopped ramp
     - STOP ends the Cp ramp and never rises in the Cref ramp: START high for exactly 256 cycles in phase 1, so the phase counter started from zero
   * - STOP high at START
     - STOP stuck high: RST stays high, no START, ERR after the reset cycles
   * - after a stuck STOP
     - the next measurement runs every reset and ramp cycle in full
   * - RST_N in a ramp
     - RST_N falls in the Cref ramp: idle values and READY low 1 ns later, a full warm-up again, then a normal measurement
   * - GO right after READY
     - GO high on the first edge after the one that raises READY starts the measurement on that edge, once the warm-up's gate has closed

The bench makes 4,483 checks and reports ``failures = 0`` on the sequencer (``signoff sim signoff/capmeter.toml seqbench``, working tree).
The planted fault tests/faults/err_on_stuck_stop.patch makes the last reset cycle's test of STOP also ask for START, which is low in that cycle, and the bench then reports 12 failures, all in the case of STOP high at START.
The fault's entry in signoff/capmeter.toml expects the row sequencer_bench to fail.
Seven other mutations of the RTL before the clock gates, each tried in a copy outside the project, were caught by the bench as well (warm-up and timeout one cycle long, three reset cycles, one synchroniser stage, GO taken without READY, DONE raised after an error, ERR left out of the reset).
On the gated RTL, three mutations of the gates' enables were caught in the same way (the carry gate opened only on a carry, so the high bits are never cleared, the same gate shut on the edge that leaves RAMP, and the run gate shut in RESET).
Leaving out the counter's clear on the edge that leaves RAMP changes nothing, since the RECOVER cycle clears it as well.

The reset test (rtl/bench/reset_tb.sv) starts with every register unknown, since the RTL has no initial values.
RST_N is low from time 0 with CLK running and GO toggling, and is released after 8 cycles.
Every output is sampled at each falling edge from the first cycle under reset to 1124 cycles after the release, and the test counts the outputs that were X or Z in any sample.
The first sample follows the first rising clock edge, because RST_N has no falling edge at time 0 in the simulation, and the testbench checks the asynchronous path by its reset in a ramp.
It reports ``unknown_outputs = 0`` (``signoff sim signoff/capmeter.toml seqreset``, working tree), and reports 1 when ERR is left out of the reset.

Flow
----

flow/seqflow.sh runs the stock ORFS flow on ihp-sg13g2 from the RTL with WARMUP = 1024, in the run's own folder (SIGNOFF_DIR, or a new folder under /tmp by hand), and writes nothing among the project's files.
The settings are in flow/config.mk:

- slang as the front end, and CORNERS = slow fast with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
- a 150 um die with a 110 um core, so the stock power ring fits
- tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a routing layer adjustment of 0.3
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 um, because Liberty's fanout limit of 8 binds the clock too
- CTS_BUF_LIST = sg13g2_buf_1, since no clock net has more than 12 sinks
- SKIP_CTS_REPAIR_TIMING = 1, with flow/post_cts.tcl reading the constraints again after the tree and repairing timing with HOLD_SLACK_MARGIN = 0.15 ns
- fill cells without decap cells

The constraints (flow/constraint.sdc) set a 100 ns clock with 0.2 ns setup and 0.05 ns hold uncertainty, and derates of 0.95 early and 1.05 late on cells and nets.
Port delays of GO and RST_N (20 ns late, 0 early) and of the outputs count from the mean clock arrival at the registers.
STOP is bounded at 10 ns to the synchroniser, with no hold check.

After routing, the script opens the routed block in OpenROAD once for each corner, with that corner's Liberty alone and the parasitics of the flow's own extraction, and reads the constraints again.
Both corners use that one set of parasitics, where sign-off would take the maximum RC at the slow corner and the minimum at the fast one.
capmeter/seqflow.py then reads the slacks from these sessions and the count of violations from the detailed router's metrics, and any missing or garbled figure stops the run with an error.

Yosys keeps the four clock gates as instantiated, although the platform marks sg13g2_lgcp_1 as dont_use for mapping.
CTS builds a tree on CLK, whose only sinks are the four gates, and one on each gated clock.
OpenSTA propagates the clock through the gates and checks each gate's enable against its clock pin (clock-gating checks, in their own path group).
The worst of these is GO to step_gate, with 78.2 ns of setup slack at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Worst path
   * - setup_slack_slow_ns
     - 8.888 ns
     - STOP to the synchroniser, against its 10 ns bound
   * - hold_slack_slow_ns
     - 0.409 ns
     - RST to itself, through its hold multiplexer
   * - setup_slack_fast_ns
     - 9.537 ns
     - STOP to the synchroniser
   * - hold_slack_fast_ns
     - 0.145 ns
     - RST to itself
   * - route_violations
     - 0
     -
   * - cells
     - 209
     - logic, 4 clock gates, 15 clock buffers and 15 hold buffers, without fill

The clocked paths have about 77 ns of setup slack at the slow corner.
Synthesis gives 162 cells, and the flip-flops of the gated clocks see their clock about 0.3 ns after the gates, so the setup skew is 0.75 ns at the slow corner.
Before the clock gates the flow gave 9.311 and 0.426 ns at the slow corner, 9.714 and 0.149 ns at the fast one, and 219 cells.
The flow takes about 80 s of wall time and 100 s of CPU on two cores, and the two timing sessions add about a second.
seqbench and seqreset take about a second each.
The figures come from ``signoff sim signoff/capmeter.toml seqflow --out build/work/seq/seqflow`` on the working tree (likewise seqbench and seqreset), and ``make seqflow`` runs the same script by hand.
The flow's fixed seed (OR_SEED = 1) gave the same figures in repeated runs.
Sign-off's own timing of the layout (kind block) is not run for the sequencer.
