Design review
=============

The plan was reviewed before design work by reading and hand calculation, with
concrete failing cases worked through it. A second reading of the plan and the
specification added the cases S1 and S2. Each finding below changed the plan or
the benches; no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A comparator with 20 ns decision time changes its delay by 3.7 ns between
       0.6 and 1.0 V/us; held to a 1.5 ns change its noise band is 72 MHz and the
       comparator alone gives 1.36 fF.
     - blocking
     - Decision time t_r at most 10 ns at 0.67 V/us, delay change at most 2 ns,
       input noise at most 19 nV/rtHz. The noise bench measures t_r at each
       corner's phase-1 slope and integrates S_v over 1/(1.5 t_r).
     - ``cmpdelay`` (``cmp_delay_change``), ``noise`` (``noise``, term
       ``comparator_ff``); the band of 1/(1.5 t_r) was replaced, see R28
   * - R2
     - VBP's RC filter holds kT/C_f below 1/T, shifting every unit's current for
       a whole ramp: 0.68 fF with 2 pF, 1.2 fF with 0.67 pF.
     - serious
     - C_f of at least 10 pF referred to VDD, tau about 5 us. The noise bench runs
       .noise with the filter in place and integrates the exact ramp window
       sin^2(pi f T)/(pi f)^2 from 10 kHz with T the corner's own t1.
     - ``noise`` (``noise``, term ``filter_ff``)
   * - R3
     - Capacitance seen in one phase only (the on select gate, the far-side reset
       gate and the far net's wire) reads as dC: 10 fF extra gives 4.5 fF of error
       at ff_hot.
     - serious
     - A third, identical select path to DUMTOP is closed in phase 0. REFTOP, CX
       and DUMTOP carry equal wire loads. Budget: far nets equal within 0.3 fF.
     - ``frontend`` (``function_tt``, ``dc_error``), ``farnets``
       (``far_net_reftop``, ``far_net_cx``), ``switches`` (``far_net_match``)
   * - R4
     - A measurement started 5 us after power-up sees VBP move 9 mV between the
       Cref and Cx ramps, 130 fF of dC error.
     - serious
     - The sequencer raises READY 1024 cycles after reset and ignores GO before
       it. The bias settles within 50 us. C_f is referred to VDD so the units
       start off.
     - ``startup`` (``bias_startup``); ``seqbench`` (``sequencer_bench``: READY
       at the 1024th edge, GO before it ignored)
   * - R5
     - With VBPC's sink cascoded and fed from the cascoded branch, zero current is
       a valid bias state, left only through leakage.
     - serious
     - VBPC's sink is fed from an uncascoded copy of REF. Start-up from a supply
       ramp with no operating point.
     - ``startup`` (``bias_startup``, uic, every corner)
   * - R6
     - With RAMP on the inverting input STOP reads high below the threshold, the
       drive logic dumps every bit and no ramp starts.
     - blocking as read
     - RAMP is the non-inverting input. STOP is high while RAMP is above VREF and
       must be low at every START.
     - ``frontend`` fails its run when STOP is high at a START
       (``stop_at_start0..2``); ``seqbench`` (``sequencer_bench``: ERR on STOP
       high at START, planted fault ``err_on_stuck_stop``)
   * - R7
     - A 64-cycle timeout is shorter than t1 at code 1.
     - minor
     - 256 cycles (25.6 us).
     - ``seqbench`` (``sequencer_bench``: code-1 ramps of 11 to 15.4 us complete,
       a missing STOP times out after 256 cycles)
   * - R8
     - A 0.25 um wide unit at L = 10 um has 2.1% current mismatch.
     - minor
     - Unit width at least 0.6 um, two devices in series for a longer channel.
     - ``dac`` (``dnl``, ``inl``, 20 samples at every corner)
   * - R9
     - A tail biased at the DAC unit's overdrive is in triode at ss_cold and its
       current follows the input.
     - minor
     - Tail biased at low overdrive. VSD at least VDsat + 50 mV at ss_cold with
       the inputs at 0.3 V.
     - ``cmpdelay`` prints ``tail_margin_mv`` at every corner
   * - R10
     - DAC headroom was to be checked at OUT, but the limiting node is the
       steering switch's source.
     - minor
     - Source and cascode margins checked at the steering switch's source with
       OUT at 0.35 V.
     - ``dac`` prints ``src_margin_mv`` and ``casc_margin_mv`` at every corner
   * - R11
     - The measurement takes 3.5 us at tt, not under 3 us.
     - minor
     - Corrected.
     - ``frontend`` deck length
   * - S1
     - The pad and routing to the MEMS electrode sit beyond the select switch, so
       they load CX in phase 2 only. 100 fF there reads as +100 fF of dC, and no
       bench showed it because Cp was placed on RAMP alone.
     - blocking
     - REFTOP and DUMTOP are pins beside CX, so dummy routing matched to the MEMS
       routing is placed on them. The front-end bench puts 100 fF of routing on
       each of the three nets.
     - ``frontend`` (``function_tt``, ``dc_error``; ``croute`` in the deck)
   * - S2
     - Timing the comparator from VREF lets a systematic offset add a
       slope-dependent 1/slope term: 3 mV above VREF adds 4.5 ns to t_r, which
       flatters the noise estimate, and 3 mV below hides 2 ns of delay change.
     - serious
     - The cmpdelay and noise benches find the comparator's own DC trip voltage at
       the corner and time from the input crossing it. The trip offsets found
       are -0.55 to +0.83 mV over the three corners.
     - ``cmpdelay`` and ``noise`` print ``trip_offset_mv``

Second review
-------------

The landed front end was read again with its netlists, benches and a clean-clone
run, and a four-sample mismatch run of the front end was made at tt. These
findings changed the benches and the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The dnl and inl rows had samples and no corners, so their 20 samples were
       drawn at tt alone.
     - serious
     - The locked rows list all three corners.
     - ``dac`` (``dnl``, ``inl``: 20 samples at each corner, extracted array)
   * - R13
     - Under mismatch the bench's copy of cap_cmim gets a draw of its own, so the
       true dC used a Cref that the circuit did not have (0.38 fF rms spread in
       4 samples at tt).
     - serious
     - The front end reads Cref from the circuit's own capacitor element
       (``@c.xdut.xswitch.xcref.c1[capacitance]``) in the same run. A copy under
       an AC probe checks that reading at nominal.
     - ``frontend`` (``cref_ff``), ``farnets`` (``cref_probe``)
   * - R14
     - Nothing ran the front end under mismatch, yet the three select paths set
       dC once the ratio has cancelled the rest.
     - serious
     - A row of our own: dC error within 4 fF for 5 fixed-seed samples of the
       whole front end at -50 and +50 fF, every corner.
     - ``frontend`` (``dc_error_mismatch``)
   * - R15
     - The startup bench compared the current with its own last sample, so a bias
       resting at any steady current, zero included, read as settled.
     - serious
     - The final code-20 current is held in a window that a dead or stuck bias
       misses. A filter resistor drawn ten times too long is planted as a fault.
     - ``startup`` (``bias_current``; fault ``bias_filter_long`` on
       ``bias_startup``)
   * - R16
     - Co-simulating the product's warm-up of 1024 cycles (102 us) with 0.5 ns
       steps costs about 15 CPU-minutes a front-end run, and about 40 such runs
       would put CI above 75 minutes.
     - blocking
     - WARMUP is a parameter of the sequencer, 1024 in the product. The
       co-simulated front end sets 4 and starts from its operating point with the
       bias settled. One run with the product's warm-up is a make target
       (``make frontend-full``), outside CI.
     - ``seqbench`` (``sequencer_bench``: READY at the 1024th edge);
       ``frontend`` with the sequencer at every corner; CI time in the README
   * - R17
     - The phase capacitances came from AC passes that alter the front end's phase
       sources. Driven by the sequencer, RST would be high and every far-net
       figure would read about -500 fF.
     - serious
     - The AC passes are in a deck of their own with static phase pins.
     - ``farnets`` (``far_net_reftop``, ``far_net_cx``)
   * - R18
     - The dac bench probed VDsat with @ names of devices inside dac_array, which
       the extraction renumbers.
     - serious
     - VDsat comes from a schematic replica unit (``dac_unit_replica``) on the
       same gate lines with OUT at 0.35 V. The node voltages come from the
       extracted unit.
     - ``dac`` (``dnl``, ``inl``, ``dac_source_margin``,
       ``dac_cascode_margin`` on the extracted array)
   * - R19
     - ``model_agreement`` can't catch a wrong model, because the ratio cancels
       every term to under 0.1 fF at +50 fF. The plan's lag term was wrong in
       sign and dimension, and Q_k left out the step at START.
     - serious
     - The model bench prints t0, t1 and t2 of the model less the transistors',
       held by rows of our own within 2 ns at tt. lag_k = -Ron C_far^2/C_k, Q_k
       holds the release and START charges, and the comparator is characterised
       from 0.06 to 2.0 V/us, beyond the 0.08 to 1.46 V/us that the sweeps reach.
     - ``model`` (``model_agreement``, ``model_t0``, ``model_t1``,
       ``model_t2``)
   * - R20
     - The cmpdelay bench biased the comparator from an ideal 2 uA at every
       corner, while in the IP VBPCMP follows I_REF = (VDD - VSG)/R_ext.
     - serious
     - Each comparator copy is biased by its own bias cell with R_ext.
     - ``cmpdelay`` (``cmp_delay_change``, ``cmp_tail_margin``,
       ``cmp_current``)
   * - R21
     - The select network's off-leakage set dC under mismatch. At ff_hot, 1.08 V
       and +50 fF, five draws spread by 1.43 fF rms (mean + 3 sigma 4.6 fF), and
       no CI row ran mismatch at that crossing. Each deselected 3.3/0.13 um select
       leaked about 2 nA at VGS = 0, differently in each draw, and RAMP floated
       for a guard cycle before START.
     - serious
     - Deselected far nets are held at VREF through a level node while RST is
       low, so each off select sees a negative VGS as RAMP rises; the selects are
       narrowed to 2.2 um and the far resets to 0.3 um; the sequencer holds RST
       until the edge that raises START, so RAMP never floats. The model takes
       each phase's leakage from the switches bench as a charge. 30 draws at tt
       and at ff_hot with 1.08 V run outside CI.
     - ``switches`` (``switch_leak``, the per-path off currents printed);
       ``frontend`` (``dc_error_mismatch_low_supply``); ``make mismatch``
   * - R22
     - The drawn array coupled its bit lines unequally to VBP and VBPC (per-bit
       D less DB differences up to -2.07 fF and +2.91 fF), so each START kicked
       the filtered bias and the extracted array read 0.38 fF above the
       schematic one at tt, +50 fF.
     - serious
     - The array is redrawn with each bit's D and DB straps mirrored about the
       steering pair's axis, the bias shapes symmetric about it, and the bit
       tracks shielded from the bias buses by a VDD plane. A script reads the
       per-bit coupling differences from the extraction, and a front-end figure
       holds VBP's step at each START.
     - ``coupling`` (``bitline_coupling``); ``frontend`` (``vbp_kick``);
       ``model`` (``model_agreement``, ``model_t0`` to ``model_t2``)
   * - R23
     - The datasheet's mismatch sigma was taken over ten values that were five
       draws, because the seeds repeat at each step.
     - serious
     - Statistics are taken over independent draws, one value a draw. The
       datasheet's sigma and its one-point calibration come from the 30-draw
       runs and name them.
     - ``make mismatch``; ``make datasheet``; tests/test_mismatch.py,
       tests/test_datasheet.py
   * - R24
     - The supply row counted the analog blocks alone. The sequencer's 35
       flip-flops at 10 MHz, on the routed netlist with its SPEF and the typical
       Liberty, take 26.1 uW with every input quiet, so the IP drew about 63 uA
       at tt against the 45 uA limit.
     - blocking
     - The ``supply`` bench measures the whole IP over one measurement: the
       transistor front end with the REF resistor, and the sequencer's routed
       netlist in a gate-level run with the front end's STOP times, its
       activity read by OpenSTA at the typical Liberty. The sequencer gates its
       clocks with the kit's clock gate, and the comparator is band-limited
       (R28).
     - ``supply`` (``supply_current``; ``analog_ua`` and ``logic_ua`` printed
       beside it)
   * - R25
     - The documents claimed more than was run: the model sweep had no leakage
       term, the datasheet put the MEMS routing on RAMP, the narrow-select fault
       was said to move the model, the README misplaced the fill units, and
       several decks decoupled VREF across the ideal source.
     - minor
     - The model gains the leakage term and its sweep shows it over codes 4 to
       31; the pin table puts the MEMS routing on CX and the matched routing on
       REFTOP and DUMTOP; the fault's comment gives the model bench's figures on
       a patched copy; every deck decouples VREF at the pin, after its 1 kOhm
       source.
     - ``model`` and ``make model-sweep``; ``make datasheet``; the
       ``select_gates_narrow`` fault
   * - R27
     - A unit source at gm/ID 5 needs four to five times the gate area, which
       adds 11 to 14 pF on VBP and would stretch the filter's tau, and so the
       bias start-up, past 50 us at ss_cold.
     - serious
     - The filter resistor comes down to 140 kOhm (five rhigh squares of
       8 um) and the filter capacitor to 6 pF, since the units' own gates now
       carry most of VBP's capacitance.
     - ``startup`` (``bias_startup``, ``bias_current``); ``biasstep``
       (``bias_overshoot_ref``, ``bias_overshoot_cascode``)
   * - R28
     - A band-limited first stage delays the ramp by tau before the decision
       stage moves, so a decision time from the input crossing can't hold 10 ns
       and the band 1/(1.5 t_r) describes neither stage. With a first-stage gain
       near 1.4 the decision stage's noise is not divided away: read at out2 it
       was 156 of 172 uV rms at tt.
     - serious
     - Diode loads set the pole, so tau follows the tail current; dV >= 4 S tau
       at 1.0 V/us and ss_cold. The comparator's noise is read at its decision
       node and referred to the input by that node's gain, so both stages and
       both bands count, and the decision stage's share is scaled by how much
       slower than its gain predicts out2 crosses (about 1.6). The pair is
       shortened for a first-stage gain of 2, and the decision copies run at
       0.6 of the load current with a capacitor on out2. The decision time is
       printed; RAMP's peak is held within 0.35 V.
     - ``cmpdelay`` (``cmp_delay_change``, ``cmp_tail_margin``,
       ``cmp_kickback``, ``cmp_current``); ``frontend`` (``ramp_peak``);
       ``noise`` (``noise``, term ``comparator_ff``); ``make noise-check``
   * - R29
     - The supply budget's sum was wrong, and gating at 10 MHz still leaves
       about 23 flip-flops clocked through a measurement plus a clock tree that
       the synthesised netlist lacks.
     - serious
     - Each register group has its own clock gate, enabled only in the cycles
       where its value can change, and the clock tree uses the smallest buffer.
       The logic's current is taken on the routed netlist with its parasitics.
       CLK stays at 10 MHz, so the co-simulated front end keeps its CPU time.
     - ``supply`` (``supply_current``, ``logic_ua``); ``seqbench``,
       ``seqreset``, ``seqflow`` (the sequencer rows, the gated clocks included)
   * - N1
     - The seeded noise check drove the comparator with trrandom type 1, a
       uniform source whose rms is PARAM1/sqrt(3), while its level was computed
       as a Gaussian sigma, so it read the comparator term sqrt(3) low.
     - serious
     - The check uses trrandom type 2 (Gaussian), and a test samples the source
       line in ngspice and holds its rms to its sigma. It also injects the
       decision stage's noise at the decision stage's input (R28), and fails
       where it and the estimate differ by more than 25%.
     - ``make noise-check``; tests/test_noise_check.py
   * - D1
     - VREF's row named no source, and the delay-change row no time reference.
     - minor
     - The README and datasheet name VREF's simulated 1 kOhm source, exclude a
       slow RC filter, and time the delay change from the comparator's own trip.
     - README, datasheet
   * - L1
     - A layout slip leaves one unit's steering drain off OUT (a missing Via1
       under its OUT strap), so bit 3 carries seven units.
     - planted
     - The extraction is matched against the schematic, so the open is an LVS
       mismatch.
     - ``dac_array`` configuration, lvs (fault ``dac_out_via_missing``)

Far-net balance under mismatch
   The 0.3 fF budget on the far nets is a systematic one, met on nominal devices
   (``farnets``, ``switches``). Under mismatch the three select paths differ by
   random amounts of the order of their gate capacitance's spread, which the
   ratio does not cancel. That part is judged where it matters, as dC error in
   the front end's mismatch row, and not against the 0.3 fF budget.

Stability
   The design has no feedback amplifier. The only loop is the bias's cascoded
   diode (the nine-segment main device and its cascode XMC on REF). The
   ``biasstep`` bench draws a 2% current step from REF at the operating point
   and measures how far REF and the cascode node overshoot their settled
   excursion. Both settle monotonically at every corner, with 0% overshoot (rows
   ``bias_overshoot_ref`` and ``bias_overshoot_cascode``, limit 5%).
