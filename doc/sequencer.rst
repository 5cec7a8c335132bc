Sequencer
=========

The sequencer (rtl/sequencer.sv) runs one capacitance measurement as three ramps.
For each ramp it holds RAMP in reset, closes the select of the phase, releases the reset and raises START, which lets the DAC charge the ramp.
The ramp ends when the comparator's STOP arrives through a two-flop synchroniser, or when a timeout expires.
The design is synchronous to CLK (10 MHz), with an asynchronous active-low reset.
After RST_N is released, READY waits out the bias filter's settling before a measurement is accepted.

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
     - after RESET_CYCLES cycles, to GUARD
   * - GUARD
     - 0
     - 0
     - of the phase
     - after one cycle, to RAMP, or to RECOVER with an error if the synchronised STOP is high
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
An error ends the measurement at once, without the remaining phases.
A STOP that is already high in the guard cycle means a stuck comparator or an open reset, so no ramp is started and ERR is raised.
The guard cycle sees STOP as it was two edges earlier, so a STOP that rises in the last two cycles before START is not flagged and ends the ramp after one or two cycles.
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
     - GUARD
     - START high
     - RECOVER
     - Cycles
   * - 0 (Cp)
     - 4
     - 1
     - 7
     - 1
     - 13
   * - 1 (Cp + Cref)
     - 4
     - 1
     - 8
     - 1
     - 14
   * - 2 (Cp + Cx)
     - 4
     - 1
     - 8
     - 1
     - 14

DONE rises 41 cycles (4.1 us) after the edge that takes GO.
A ramp of code 1 at ss_cold (about 11 us for Cp and 15 us with Cref) keeps START high for 113, 153 and 157 cycles, well inside the timeout of 256.

Reset
-----

RST_N sets every register at once, so the outputs take their idle values without a clock.
Its release is timed in the flow like GO, against recovery and removal.
At the release every register's next value equals its reset value except bit 0 of the warm-up counter, so a release close to a clock edge can only delay READY by one cycle.
READY rises on the WARMUP-th rising edge after the release, and GO is ignored until then.

Verification
------------

Both testbenches run in Icarus (``iverilog -g2012``) through ``rtl/bench/run.sh``.
The script stops with an error when a tool is missing, the compile fails, the simulation breaks off or the summary line is absent, so such a run is never read as a pass.
They run as the command benches seqbench and seqreset of signoff/capmeter.toml, or by hand with ``make seqbench`` and ``make seqreset``.
Both ran with Icarus 13 and with Icarus 12.

The self-checking testbench (rtl/bench/sequencer_tb.sv) drives the sequencer with WARMUP = 1024 against a behavioural front end (rtl/bench/frontend_model.sv).
In the model, STOP rises a set time after START rises, provided START stays high and RST low, and falls 30 ns after RST rises.
The model can also hold STOP high or never raise it.
Each measurement is checked at every falling clock edge against the sequence above: the outputs of every reset, guard, ramp and recovery cycle, START's fall on the third edge after STOP, and the result.
In every cycle the testbench also checks that no select moves while RST is low, that the two selects are never high together and that START is never high with RST.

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
   * - STOP high at START
     - STOP stuck high: no START, ERR after the guard cycle
   * - RST_N in a ramp
     - RST_N falls in the Cref ramp: idle values and READY low 1 ns later, a full warm-up again, then a normal measurement

The bench makes 3,097 checks and reports ``failures = 0`` on the sequencer.
The planted fault tests/faults/err_on_stuck_stop.patch makes the guard cycle's test of STOP also ask for START, which is low in that cycle, and the bench then reports 13 failures, all in the case of STOP high at START.
The fault's entry in signoff/capmeter.toml expects the row sequencer_bench to fail.
Seven other mutations of the RTL, each tried in a copy outside the project, were caught by the bench as well (warm-up and timeout one cycle long, three reset cycles, one synchroniser stage, GO taken without READY, DONE raised after an error, ERR left out of the reset).

The reset test (rtl/bench/reset_tb.sv) starts with every register unknown, since the RTL has no initial values.
RST_N is low from time 0 with CLK running and GO toggling, and is released after 8 cycles.
Every output is sampled at each falling edge from the first cycle under reset to 1124 cycles after the release, and the test counts the outputs that were X or Z in any sample.
The first sample follows the first rising clock edge, because RST_N has no falling edge at time 0 in the simulation, and the testbench checks the asynchronous path by its reset in a ramp.
It reports ``unknown_outputs = 0``, and reports 1 when ERR is left out of the reset.

Flow
----

flow/seqflow.sh runs the stock ORFS flow on ihp-sg13g2 from the RTL with WARMUP = 1024, in the run's own folder (SIGNOFF_DIR, or a new folder under /tmp by hand), and writes nothing among the project's files.
The settings are in flow/config.mk:

- slang as the front end, and CORNERS = slow fast with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
- a 150 um die with a 110 um core, so the stock power ring fits
- tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a routing layer adjustment of 0.3
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 um, because Liberty's fanout limit of 8 binds the clock too
- SKIP_CTS_REPAIR_TIMING = 1, with flow/post_cts.tcl reading the constraints again after the tree and repairing timing with HOLD_SLACK_MARGIN = 0.15 ns
- fill cells without decap cells

The constraints (flow/constraint.sdc) set a 100 ns clock with 0.2 ns setup and 0.05 ns hold uncertainty, and derates of 0.95 early and 1.05 late on cells and nets.
Port delays of GO and RST_N (20 ns late, 0 early) and of the outputs count from the mean clock arrival at the registers.
STOP is bounded at 10 ns to the synchroniser, with no hold check.

After routing, the script opens the routed block in OpenROAD once for each corner, with that corner's Liberty alone and the parasitics of the flow's own extraction, and reads the constraints again.
Both corners use that one set of parasitics, where sign-off would take the maximum RC at the slow corner and the minimum at the fast one.
capmeter/seqflow.py then reads the slacks from these sessions and the count of violations from the detailed router's metrics, and any missing or garbled figure stops the run with an error.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Worst path
   * - setup_slack_slow_ns
     - 9.311 ns
     - STOP to the synchroniser, against its 10 ns bound
   * - hold_slack_slow_ns
     - 0.426 ns
     - warm-up counter bit 0 to itself
   * - setup_slack_fast_ns
     - 9.714 ns
     - STOP to the synchroniser
   * - hold_slack_fast_ns
     - 0.149 ns
     - warm-up counter bit 0 to itself
   * - route_violations
     - 0
     -
   * - cells
     - 219
     - logic, buffers and 20 hold buffers, without fill

The clocked paths have about 78 ns of setup slack at the slow corner.
Synthesis gives 172 cells.
The flow takes about 60 s of wall time and 73 s of CPU on two cores, and the two timing sessions add about a second.
Together with seqbench and seqreset, which take under a second, the three benches took 61 s of wall time and 74 s of CPU.
The figures come from ``signoff sim signoff/capmeter.toml seqbench seqreset seqflow --corner tt --out /tmp/seq_work/final``, and ``make seqflow`` runs the same script by hand.
The flow's fixed seed (OR_SEED = 1) gave the same figures in repeated runs.
Sign-off's own timing of the layout (kind block) is not run for the sequencer.
