Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures
come from ``signoff sim`` runs of the named bench, on the schematic unless the
entry says that the DAC array was extracted.

Bias and DAC array
------------------

VBPC diode too weak
   A single 0.55 x 10 um diode left the unit source 45 mV beyond VDsat at
   ss_cold, because VBPC sat too high. We use a 20 um diode made of two
   0.46 x 10 um segments: 127 mV at ss_cold nominal, 106 mV worst of 20 mismatch
   samples (``dac``, ``src_margin_mv``).

VBPCMP current 36% high
   An L = 2 um NMOS mirror in weak inversion saw DIBL over its 0.25 to 0.8 V
   drain step and gave 2.72 uA for 2.0. The mirror is now L = 5 um and the
   output device is 3.51 um wide, 2.00 uA at tt.

Slow bias settling
   The filter capacitor was first sized from the table's saturated cgg. The
   inversion-mode MOS capacitor gives about 1.5 times that, so tau was 8 us and
   settling took about 50 us at tt. With 1100 um2 and 280 kOhm, tau is 4.4 us
   and ``settle_us`` is 21, 30 and 13 us at tt, ss_cold and ff_hot.

rhigh moves 45% at ss_cold
   Its temperature coefficient of about -2300 ppm/K and the wcs corner stretch
   tau at the corner that is already slowest. The tt target for tau was lowered
   to about 4 us, which leaves 20 us of margin at ss_cold.

Gate leakage of the filter capacitor
   It leaks 2.5 nA at tt and 7.5 nA at ff_hot, which drops about 0.7 mV across
   the filter resistor and lowers every unit's current by about 0.7% against the
   reference. Accepted, because the shift is common to the three ramps and
   cancels in the ratio.

ngspice pitfalls in the DAC benches
   ``let y = a > b`` is read as output redirection, and a ``meas`` printed under
   the figure's own name gave two values for one figure. The benches use ``gt``
   and give measures their own names.

Unit source in stronger inversion
   The two-segment source (0.6 x 20 um) ran at gm/ID 9.6, which set the DAC's
   thermal term and the bias filter's term of the noise per ramp. Nine 10 um
   segments in series (0.6 x 90 um, 54 um2 of gate) bring it to gm/ID 4.7
   (``sizing/dac_unit.py``). R_ext stays at 338 kOhm, so the higher VSG (747 mV
   in the tables) lowers I_REF to 1.34 uA, and the main device carries 27 unit
   widths instead of 40, with nine segments as in the unit.

VBPC diode for the nine-segment source
   The source's larger VDsat needs VBPC lower. A 4 x 10 um diode at 0.77 um
   width left the source 69 mV beyond VDsat at tt and 17 mV at ss_cold, with the
   cascode at 194 and 165 mV. At 0.3 um the tt figures were 262 and 0 mV. At
   0.5 um the source and cascode margins are 162 and 100 mV at tt, 81 and
   100 mV at ss_cold and 249 and 89 mV at ff_hot (``dac``, runs
   build/work/bias/dac2_tt, dac2_ss_cold and dac2_ff_hot, schematic array).

DAC bench stalled at ss_cold
   With the nine-segment units, each of the 32 operating points of the code loop
   failed Newton's first try and fell back to dynamic gmin stepping, about 30 s
   a point at ss_cold, so one run took over 14 minutes. A DC sweep over the
   codes with full-swing bit steps still fell back at every point, and with a
   1 TOhm shunt on every node it took 100 s. The bench now runs one DC sweep of
   a code source
   whose bits move linearly between codes, half a code a step, with the 1 TOhm
   shunt. That converges with one gmin stepping at the first point and takes
   13, 14 and 54 s at tt, ss_cold and ff_hot. The shunt moves the code-20
   current by 0.06 nA in 771 nA at ss_cold.

Bias start-up with the larger units
   The units' gates put about 14 pF on VBP (tables' estimate, ``sizing/bias.py``),
   so the filter capacitor comes down to 6 pF (50 x 10 um) and the rhigh to
   five squares of 8 um, 140 kOhm at tt and 205 kOhm at ss_cold. ``settle_us`` is
   27.4, 33.5 and 22.5 us at tt, ss_cold and ff_hot, and the array's code-20
   current 994, 771 and 1214 nA (``startup``, schematic array).

Bias step response stalled at ss_cold
   The ``biasstep`` transient ran over 14 minutes at ss_cold without finishing.
   Removing the ring dummies did not help the ``dac`` bench's operating points
   in a scratch run, so the dummies are not the cause there. The bench now
   has the same 1 TOhm node shunt as the front end. It takes 206, 225 and 210 s
   at tt, ss_cold and ff_hot, and REF and the cascode node overshoot by 0% and
   at most 1.03% (ss_cold).

Comparator
----------

Noise over target in the first cut
   A pair at gm/ID 21.5 and 15.3 um gave 19.8 to 20 nV/rtHz in .noise, because
   flicker and stage 2 add about 1 nV/rtHz above the thermal estimate. The pair
   was resized to a 17.6 nV/rtHz thermal target (gm/ID 24, 26 um).

Capacitance noise over the limit at ff_hot
   With a 14 uA tail and a 7 ns decision time the ``noise`` bench gave
   1.58 fF rms at ff_hot, of which the comparator gave 1.27 fF over a 110 MHz
   band. The tail now carries 20 uA and a 40 x 2 um PMOS capacitor on the first
   stage's output holds t_r near 9 ns at 0.67 V/us. The total is 1.31, 1.20 and
   1.42 fF at tt, ss_cold and ff_hot, and the delay change rose from 0.96 to
   1.25 ns. The stage-2 NMOS was narrowed to 0.44 um to keep the mirror's
   current density, which took the systematic trip offset from 1.6 mV back
   under 0.7 mV.

Comparator bias from an ideal source
   The cmpdelay bench fed each copy 2 uA into a diode at every corner, but in
   the front end VBPCMP follows I_REF. With each copy on its own bias cell and
   338 kOhm, the 20 uA design carried 14.2 uA at ss_cold and 26.6 uA at ff_hot
   and gave t_r = 10.24 ns at ss_cold, over the 10 ns row. The delay change was
   1.23, 1.50 and 1.04 ns at tt, ss_cold and ff_hot.

Decision-time capacitor wired as a drain
   The 40 x 2 um PMOS had its drain on out1 and its gate on VDD, so out1 saw
   about 28 fF of drain capacitance and not the 0.67 pF of the entry above. It
   now has its gate on out1 and its channel on VDD. A 2 x 2 um device wired this
   way gave t_r = 11.0 ns at ss_cold on 20 uA, so the capacitor is now far
   smaller (0.8 x 2 um, about 20 fF).

Tail current against noise
   Aiming at 1.35 fF at every corner, we held t_r near 9.4 ns at ss_cold by
   resizing the capacitor, and stepped the tail with the pair and the mirror
   scaled to keep their densities. 24, 28 and 32 uA gave 1.34, 1.31 and
   1.28 fF rms at ff_hot. At every current t_r is about 1.25 times longer at
   ss_cold than at ff_hot, so ff_hot keeps the widest band (91 MHz) and the most
   comparator noise. We use 28 uA, which puts the front end at 37.9 uA at tt.

Mirror length
   At 32 uA, an L = 1 um mirror at gm/ID 9 lowered the comparator's density at
   ff_hot from 15.8 to 15.3 nV/rtHz, mostly flicker, and the total from 1.30 to
   1.28 fF at the same t_r. An L = 2 um mirror put enough capacitance on out1
   and the mirror node to give t_r = 11.8 ns at ss_cold with no capacitor, so it
   was dropped.

Pair width
   At 28 uA, pairs of 26, 36 and 48 um, each with the capacitor retuned, gave
   1.311, 1.306 and 1.315 fF at ff_hot. The pair's gate adds about 3 fF per um
   to the phase-1 node (1.730 to 1.803 pF over that range), which cancels the gm
   it buys. An L = 0.5 um pair at 32 uA added 100 fF to the node and gave
   1.36 fF. We use gm/ID 22, which is 34 um.

Capacitance noise after the resizing
   The 28 uA tail, 34 um pair, L = 1 um mirror and 0.8 x 2 um capacitor give
   1.23, 1.16 and 1.31 fF rms at tt, ss_cold and ff_hot on the schematic. At
   ff_hot the terms are 0.31 fF reset, 0.85 fF DAC, 0.25 fF filter and 0.91 fF
   comparator. The decision time is 8.5, 9.3 and 7.5 ns and the delay change
   1.14, 1.26 and 1.06 ns.

DAC unit gm/ID, not applied
   The charge path's term goes as the square root of the unit source's gm/ID at
   a fixed ramp, and the source runs at 9.6. At 7.5 its VDsat would rise from
   192 to 232 mV, which takes the source margin at ss_cold from 127 to about
   87 mV (about 66 mV for the worst mismatch sample). The DAC term at ff_hot
   would fall from 0.85 to about 0.75 fF and the total from 1.31 to about
   1.25 fF. The comparator alone met the target, so the array keeps its
   headroom.

Conservative parts of the noise estimate
   The band 1/(1.5 t_r) includes stage 2's slew, which does not depend on the
   ramp slope and is about half of t_r, and the noise bench's 1 kOhm source
   resistors on both comparator inputs add about 10% of the comparator's noise
   power at ff_hot. RAMP has no such resistor in the front end. Both make the
   figure err on the safe side, and neither was used as a lever.

Trip search too narrow
   The cmpdelay bench first searched for the trip voltage within 20 mV of VREF.
   A comparator with a larger offset (a mis-sized mirror gave 89 mV) made the
   measures fail and voided the run. The search now spans 0.15 to 0.45 V.

A planted fault that did not fail
   Drawing the stage-2 load a quarter as wide lowered the delay change (0.70 to
   0.77 ns), because timing from the comparator's own trip removes the offset it
   causes and the load only sets a slew that does not depend on the ramp slope.
   The fault kept for the row draws the input pair ten times as wide, which
   gives 4.1 to 4.2 ns at every corner.

Output inverter sweep
   The unit inverter into 1 pF had not crossed within 5 ns, so its measure
   failed. The delay table uses a 60 ns window and counts a missing crossing as
   an infinite delay.

Band-limited first stage
   The two integrating stages held 34 uA and saw noise over about 76 MHz. The
   second cut has a first stage with one pole: a 14/1 um PMOS pair on a 10 uA
   tail, 2.2/2 um NMOS diode loads and a 22 x 22 um cap_cmim across out1 and
   out1b, so tau is 25.8, 29.4 and 23.0 ns at tt, ss_cold and ff_hot. Its range
   below the trip, where its gain has fallen to half, is 120 mV at ss_cold, which
   meets dV >= 4 S tau at 1.0 V/us. Copies of the two load currents at 0.3 times
   meet at out2. The ``cmpdelay`` bench gives a delay change of 1.26, 1.47 and
   1.34 ns, a decision time from the first stage's crossing of 9.2, 10.9 and
   7.3 ns and a comparator current of 14.6, 9.8 and 19.7 uA (11.7, 8.2 and
   16.0 uA while the ramp is below VREF). The kickback at VREF is 0.04 mV.

Cross-coupled loads
   Loads with a cross-coupled share of 0.17 to 0.3 raised the first stage's
   gain and cut the decision time to 6 to 8 ns, but at ss_cold the first stage
   took 3.7 to 5.8 ns longer at 1.0 V/us than at 0.6 V/us. In the saturated state
   the cross-coupled device pulls the starved output close to VSS, and the DC
   transfer has a step where it lets go. We use plain diode loads.

Starved load at ss_cold
   With plain diodes and no bleed, the first stage's delay at 1.0 V/us exceeded
   that at 0.6 V/us by 3.4 ns at ss_cold, because the fully switched pair leaves
   one diode with almost no current and its pole far slower than tau. A quarter
   VBPCMP unit (0.5 uA) into each output holds that pole, and the difference is
   now within 0.4 ns at every corner.

Pair headroom at ff_hot
   With 1/2 um loads at gm/ID 7 the pair's VSD was at VDsat at ff_hot, where
   its VSG is lowest and the loads carry the most current. The range below the
   trip fell to 69 mV and the first stage alone added 0.9 ns of delay change.
   The 2.2/2 um loads give 160 mV there and a pair margin of 120 mV.

Decision-stage offset
   With a 1/1 um PMOS mirror, out2 passed mid-rail between 3.2 mV below and
   0.2 mV above the first stage's crossing, because the copies and the mirror
   see other drain voltages at out2 than in their diodes. Timed from the DC trip,
   such an offset enters the delay change as offset/S, up to 2.1 ns at ff_hot.
   The mirror now has its VSG near VDD/2 (0.9/2 um), which leaves -0.7 to
   +1.4 mV and makes the decision stage's own slope dependence the larger part.

Noise against the current
   A .noise run of the cell at its trip point, with 1 kOhm on both inputs and
   integrated through the first stage's transfer from v(out1, out1b), gives
   97.5, 83.8 and 108.8 uV rms at tt, ss_cold and ff_hot, that is 0.52, 0.45 and
   0.58 fF with 1.6 pF at RAMP (scratch decks, schematic). The 0.4 fF target is
   not met. The pair's channel noise is 43% of the total, the loads 18% and the
   pair's gate noise 14%, so 0.4 fF needs about 1.7 times the tail current at
   the same band, or a band narrower than the range rule allows. The ``noise``
   bench with per-phase windows gives a comparator term of 0.58, 0.50 and
   0.66 fF in its worst phase (1.78 pF) and totals of 1.10, 1.04 and 1.16 fF
   rms at tt, ss_cold and ff_hot (extracted array, estimate).

Planted fault for the delay row
   Drawing the pair ten times as wide now gives 1.00, 1.65 and 0.90 ns,
   because the first stage's delay is set by its pole and not by the pair, so
   that fault no longer fails the row. Drawing the decision stage's two copies
   ten times as long (20 um) gives 6.3, 5.4 and 7.3 ns at tt, ss_cold and
   ff_hot, and is the fault kept for the row.

Front end with the new comparator
   The ``frontend`` bench at +50 fF gives a dC error of +0.336, +0.473 and
   +0.210 fF at tt, ss_cold and ff_hot, against +0.325, +0.493 and +0.192 fF
   with the previous comparator. STOP is low at every START, RAMP peaks at
   0.335 V, and the front end's mean current without the sequencer is 20.5 uA at
   tt (extracted array, schematic comparator).

Decision stage's noise left out
   The comparator's noise was first read at the first stage's output, which
   leaves out the decision stage. With a first-stage gain of only 1.4 the
   decision stage's copies are not divided away. A .noise at out2 referred to
   the input by its low-frequency gain gives 172 uV rms at tt, 156 uV of it
   from the decision stage, against 98 uV from the first stage alone (scratch
   deck, schematic). At 1.83 pF that is 1.05 fF, which would leave ff_hot near
   the 1.5 fF limit. The decision noise integrated at out2 goes as kT over its
   capacitance, so wider copies help only with a capacitor that keeps out2's
   band. Copies at 1.0 of the load current gave 135 uV alone and 82 uV with a
   4 x 4 um cap_cmim on out2, but 30.9 uA above the trip at ff_hot. Copies at
   0.6 with a 3 x 3 um capacitor gave 99 uV and a delay change of 2.55 ns at
   ss_cold. We use 0.6 with 2.5 x 2.5 um: 108 uV of a 130 uV total at tt, a
   delay change of 1.66, 2.04 and 1.68 ns and 18.2, 12.3 and 24.3 uA above the
   trip at tt, ss_cold and ff_hot (``cmpdelay``). The noise bench and the model
   now read the comparator at out2.

Decision stage slower than its gain
   A seeded check that puts the decision stage's noise back in series with
   xdown's gate gave a STOP spread of 0.983 fF at tt, 1.29 times the 0.760 fF
   that the noise at out2 referred to the input predicts (``make noise-check``,
   64 seeds). The input source alone agreed with the first stage's share (0.411
   against 0.425 fF); the decision source alone read 1.48 times its share. In a
   noiseless ramp out2 crosses mid-rail at 17.3 V/us, against 27.0 V/us from
   its gain times the ramp's slope: it decides before it reaches its steady
   slope, so its own noise is turned into time by the slower slope. The noise
   bench and the model now measure out2's slope at its crossing at each phase's
   ramp and scale the decision stage's share by that ratio (1.56 here), which
   gives 1.07 fF against the check's 0.98 fF. With that estimate the comparator
   term at ff_hot would have put the total near 1.58 fF.

Input pair for gain
   Longer decision copies (L = 4 um) or a larger capacitor on out2 bought little
   once the slower crossing was counted (1.05 and 0.91 fF against 1.08 fF at
   tt, the latter with a 3.7 ns delay change at ss_cold). The decision stage's
   noise is divided by the first stage's gain A, so the pair was shortened to
   L = 0.5 um, where it runs in weak inversion on 5 uA: 14, 24 and 34 um wide
   gave A = 1.66, 1.89 and 2.03 at tt, and a range below the trip of 97, 84
   and 78 mV at ss_cold against 120 mV before. tau is brought down with the
   range (a 17 x 17 um cap_cmim, 18.1 ns at ss_cold, so 4 S tau is 72 mV). The
   34 um pair gives 137 uV of comparator noise at tt with the slower crossing
   counted, against 183 uV, a delay change of 1.74, 2.15 and 1.68 ns and the
   same current (scratch decks and ``cmpdelay``, schematic).

Decision time row
   The decision time from the first stage's crossing to out2 at mid-rail is
   14.5, 17.8 and 11.6 ns with the capacitor on out2. It no longer sets the
   noise band, which comes from out2's own transfer, nor the delay change, which
   has its own row, so it is printed and not held. What the comparator's delay
   does bound is how far RAMP runs past the threshold before the stop: RAMP
   peaks at 0.339, 0.337 and 0.340 V at +50 fF (``frontend``), held within the
   0.35 V at which the comparator's range and the DAC's margins are checked
   (row ``ramp_peak``).

Switches and DAC drive
----------------------

Break-before-make at stop
   With D through a plain inverter and DB through an equal pass gate, DB0 rose
   about 10 ps before D0 fell. A 2 um inverter NMOS and a weaker 0.5/0.3 um pass
   gate now give a positive overlap at every corner run (4.9 ps at ff_hot).

Select-change charge of -2.4 fC
   The far-side reset PMOS of the newly selected path switched on the same edge
   as its NMOS. A fourth inverter moves that PMOS after the NMOS, giving
   -1.8 fC. The rest lands while RST is high and does not reach a ramp.

Release charge read too late
   Leakage of about 1.6 nA at ff_hot drifted the floating RAMP and biased the
   reading taken 10 ns after release by about 0.02 fC. The bench reads it 2 ns
   after the edge.

Slow switches bench
   A 20 ps maximum step made 42,000 points and took 2 min 50 s. A 0.5 ns step
   gives the same figures in 15 s.

Off-leakage of the select network under mismatch
   With the far resets to VSS, a deselected 3.3/0.13 um select NMOS saw VGS = 0
   and up to 0.3 V across it through the whole ramp. We probed the drain current
   of every select, far-reset and ramp-reset device in a scratch copy of the
   front-end deck (ff_hot, +50 fF, mismatch draws 1 and 2, switches as a
   schematic, DAC array extracted). In draw 1 the deselected selects leaked
   2.63, 1.64 and 1.48 nA out of RAMP (REFTOP, CX, DUMTOP, mean over each ramp),
   the selected path's far reset 0.52 to 0.69 nA and the ramp reset 2.65 nA in
   every phase. The three phases lost 7.62, 6.29 and 7.35 nA, which predicts
   +2.09 fF of dC against +2.089 fF simulated; draw 2 predicts -1.22 against
   -1.028 fF. The ramp reset's share depends on RAMP's voltage alone and cancels.
   The fix has three parts. The far resets return each deselected far net to a
   level node that is VREF while RST is low and VSS while RST is high, so every
   off select gate and the selected path's far reset sit below their source once
   RAMP leaves 0 V. The select NMOS is 2.2 um wide in place of 3.3 um, because
   the spread of its leakage grows as the root of W. The far resets are single
   0.3 um NMOS, the least spread of the widths tried. ``sizing/switches.py``
   gives the mean leakage over the ramp at ff_hot with its spread over 60 draws:
   a 2.2 um select with its far net at VREF leaks 0.231 nA (sigma 0.041 nA), a
   0.3 um far reset 0.030 nA (sigma 0.016 nA), so two phases differ by 0.062 nA
   rms, against 0.485 nA rms for the landed sizes to VSS.

RAMP charged by the far nets before START
   The design review's trial with the far resets returned to VREF alone (Design
   review of the architecture plan, third review, R21) cut every probed leakage
   4 to 8 times but left 0.76 fF rms of dC at ff, 1.08 V and 85 C, since RAMP
   floated for the 101 ns guard cycle and the raised far nets charged it by
   0.27 to 0.50 mV, differently in each phase. The sequencer now releases RST on
   the edge that raises START. In the same scratch deck on the new design (ff,
   1.08 V, 85 C, +50 fF, draws 1 to 5) RAMP is -0.30, -0.20 and -0.19 mV at
   START in phases 0, 1 and 2, about -0.37 fC in each, which is the reset's own
   release charge (``q_rst`` on the switches bench) and cancels.

Level switch's charge at START
   The far nets draw up to 0.38 pC from the VREF pin when RST falls (REFTOP and
   CX in phase 0). In the scratch deck VREF dips to 282.2, 288.0 and 289.0 mV in
   phases 0, 1 and 2 and is within 7 uV of 0.3 V 100 ns after START, with a
   time constant near 11 ns, so the dip has gone 300 ns and more before the
   crossing. At the crossing VREF reads 27 to 40 uV high, which is the
   comparator's own input current through the pin's 1 kOhm.

Per-path leakage read through the far pins
   The switches bench first read each path's off current from a 1 Ohm meter
   that tied its far pin to VREF. At ff_hot the three identical paths read 0.314,
   0.314 and 0.384 nA, because the level node's pull-down leaks 0.58 nA through
   the level switch, and the few microvolts it drops there drew current from the
   forced pins through the far resets (``switches`` at ff_hot, schematic). The
   bench now reads each path from its
   select devices' own drain current (0.221 nA each at ff_hot), and the phase
   figures from the current into RAMP with the far pins free.

Mean leakage biased by the sweep's end points
   The mean of a DC sweep's points weights the ends as heavily as the rest, and
   the leakage falls about e-fold every 40 mV, so a 5 mV sweep read it about 5%
   high. The benches take the trapezoidal integral over a 10 mV sweep, within
   0.5% of the exact mean for that shape.

Front end under mismatch with the new select network
   ``signoff sim signoff/capmeter.toml frontend --corner ff_hot --at vdd=1.08
   --at cx_step=50f --samples 5`` (switches as a schematic, DAC array
   extracted) gives -0.266, +0.256, +0.240, +0.147 and +0.347 fF for draws 1 to
   5 (sigma 0.24 fF) and +0.211 fF nominal, against +2.58, -1.23, +0.58, +0.05
   and -0.43 fF (sigma 1.43 fF) before. From the probed drain currents the
   leakage's share is -0.258, +0.074, -0.064, -0.063 and +0.138 fF. In draw 1
   the REFTOP select leaks 0.270 nA against 0.176 nA for CX, a 1.6 sigma
   difference, as it did with the landed sizes. ``switch_leak`` on the switches
   bench (ff_hot, 10 draws) is 0.047 nA rms against its 0.1 nA limit. At
   ff_hot itself (1.32 V, ``--at cx_step=-50f,50f --samples 5``) the draws read
   +0.089 to +0.375 fF at -50 fF and -0.148 to +0.204 fF at +50 fF, with
   +0.331 and +0.148 fF nominal, so the row ``dc_error_mismatch`` at ff_hot
   falls from +2.09 to +0.375 fF.

Front end and noise benches
---------------------------

Vectors lost between analyses
   ngspice keeps a ``let`` vector in the plot of the analysis that made it, so
   the phase capacitances and the noise bench's slope were missing in later
   plots. Each figure is printed in its own plot, and values that later analyses
   need are carried as control variables.

Noise analysis aborted
   ``noise`` stopped with "Too many iterations without convergence" whenever
   its input source had no AC value, although the operating point converged.
   The charge-path analyses use a dedicated input source with ``ac 1``, and the
   comparator's input source gets ``ac 1`` before its own analysis.

Phase-1 capacitance underestimated
   The noise bench first took Cp + routing + Cref as the phase-1 load, 1.60 pF.
   The front end's AC probe shows 1.78 pF, because the switches, the DAC output
   and the comparator input add about 180 fF. The noise bench now measures a
   replica of the phase-1 ramp node, 1.78 pF at tt, which raised the estimate
   from 1.35 to 1.46 fF before the comparator change above.

Drawn DAC array
---------------

Tall first floorplan
   The first layout stacked both 10 um source segments and the cascode of a unit
   in one strip, 1.9 x 28.1 um a unit, so the array was 32.5 x 143 um. Its bit
   lines ran the full height on risers and carried 56 to 68 fF each (bits 3 and
   4, extracted). Folding the unit into two strips joined at the top, 4.2 x
   14.6 um, gives 66 x 76 um, bit lines of 23 to 29 fF and 22 fF on OUT.

Contacts off the grid and merged
   Tie-strip contacts placed at a computed step fell off the 5 nm grid (2320
   DRC hits), and where the side tap bars crossed the row rails two strips placed
   contacts that merged into bars (CntB.a1, M1.c1, Cnt.b). The contacts are now
   on a 1 um pitch, snapped, and placed only between the rails.

Poly end cap and contact enclosure
   Moving the pair's gate pads above the pair left 0.08 um of gate poly beyond
   the active against 0.18 um (Gat.c, 130 hits), and the poly bridge of the two
   source gates enclosed its contact by 0.06 um on one side (Cnt.d). Both were
   moved.

Break before make at START with the drawn array
   The drive was sized for an estimated 8 fF a bit line. Into the extracted
   array DB fell through the pass gate 84 to 204 ps after D had risen, so both
   steering gates were off at every START (``switches``, ``overlap_start_ps``).
   D's pull-up is now 0.5 um and the pass gate's NMOS 1 um, which gives 86 to
   205 ps of overlap at START and 25 to 108 ps at STOP. The ``switches`` bench
   now loads the drive with the array itself, biased by its own bias cell.

Ramp restarted after the stop at ff, 1.08 V, 85 C
   In the crossing run at ff, 1.08 V and 85 C with the extracted array, RAMP
   stopped only 9.6 mV above the threshold and leakage pulled it back through the
   threshold 1.5 us later, while START was still high. STOP fell, the drive
   re-enabled the array and a second ramp began inside phase 0, so the run gave
   two STOP edges in one phase. The hardware stop relied on RAMP staying above
   VREF. A set-reset latch in the drive now holds every bit dumped from the first
   STOP until START falls (row ``drive_stop_held``), and the case is kept as the
   row ``dc_error_ff_low_supply`` (+0.096 fF, extracted).

Front end
---------

Cref copy under mismatch
   The front end took the true dC from a copy of cap_cmim in the bench, which
   gets a mismatch draw of its own. In 5 samples at tt the dC error spread from
   -0.69 to +0.62 fF that way. Reading the circuit's own capacitor element in the
   same run gives -0.18 to +0.25 fF on the same seeds (extracted array), so most
   of the former spread was the copy's.


Mismatch spread of dC at ff_hot
   Under mismatch the dC error has a sigma of 0.07 and 0.08 fF at tt and
   ss_cold but 0.52 fF at ff_hot, worst +1.13 fF, against a 4 fF limit and a
   1 fF target of the plan (``frontend``, ``dc_error_mismatch``, extracted
   array). The worst sample is offset by the same amount at -50 and +50 fF. A
   deselected select gate's NMOS (3.3 x 0.13 um, 0.3 V across, gate at VSS)
   leaks 3.1 nA at ff and 85 C, and each phase has a different pair of paths
   deselected, so a path-to-path difference of 0.55 nA moves dC by about 1 fF.
   We take this as the likely cause but have not confirmed it by a run. A first
   attempt at 0.5 um for the far-side reset NMOS left the spread as large
   (-2.4 to +1.9 fF at -50 fF, 5 samples with other draws), and a longer select
   NMOS leaks more at this length (9.6 nA at 0.2 um), so the select gate stays
   as it is for now. With the sequencer's clock buffer in the deck the draws
   moved, and the CI run of commit 586b407 gives a sigma of 1.03 fF at ff_hot
   with a worst sample of +2.15 fF (0.14 and 0.16 fF at tt and ss_cold), still
   within the 4 fF limit.


Model, sequencer and co-simulation
----------------------------------

Phase capacitance deck without an operating point at ss_cold
   The model's phase-capacitance deck (``benches/model/phases.sp``) held RAMP
   near 0 V with its probe, and the operating point failed at ss_cold. The probe
   now starts at mid-ramp and sweeps up and down through its levels.

Noise runs that ignored their seed
   ngspice keeps the first seed option it reads, so the seeded comparator runs
   of ``make noise-check`` took the header's seed and repeated one draw. The
   model's deck assembly now drops the header's seed when a run sets its own.

Solver stall on the noise source
   Steps of the trrandom source that fell on the corner of the input ramp
   stalled the solver. The source's steps are offset by a third of a step.

dC error and supply current with the sequencer's shorter phases
   With the sequencer the phases are 1.3 to 1.6 us apart instead of the PWL
   bench's 2.6 us, because START falls 2 to 3 cycles after STOP. At tt and
   +50 fF the dC error moved from +0.20 to +0.32 fF and the supply current from
   38.1 to 41.3 uA (``frontend``, extracted array). The PWL bench with its START
   window cut to 0.7 us gave +0.351 fF and 41.7 uA, so both moves follow the
   phase spacing and not the co-simulation. The supply current is now averaged
   over one measurement, from the first START to DONE.

Edges printed to seven digits
   meas prints times to seven digits, which is 0.1 ns at 100 us, so the
   full-length run's edges were too coarse for dC. The front end now measures
   each phase's START to STOP interval with trig and targ, and checks that it
   ends on that phase's STOP edge.

Operating point lost under mismatch at ss_cold
   With the sequencer's clock buffer in the front-end deck the mismatch draws
   moved, and two of the five samples at ss_cold failed their operating point
   with every node at nan, at both steps. The same draws failed with the
   sequencer replaced by static sources, and with gmin stepping, a larger gmin
   or a degree more temperature, so the cause lies in the analog netlist. The
   nodes held by off devices alone (the dummy units' inner nodes among them)
   are the likely cause, which we have not confirmed node by node. A 1 TOhm
   shunt on every node (``.option rshunt=1e12`` in the deck) let both samples
   converge, and moved the dC error at tt and +50 fF by 0.002 fF.

Gate-level run that never left reset
   The supply bench's first activity testbench held RST_N low from time 0 and
   released it at 20 ns, before the first clock edge, as the front end does.
   In Icarus a variable that starts low has no falling edge, so neither the
   sequencer's registers nor the tester's were reset, GO stayed unknown and no
   measurement started. RST_N now starts unknown and falls at 1 ns, which every
   process sees, as d_cosim's first input does in the front end.

START charge counted twice in the model
   With the band-limited comparator the model's t0 came out 2.10 ns after the
   transistors' (t1 and t2 1.50 and 1.38 ns), against the 2 ns row, while its
   comparator delay matched the front end's to 0.04 ns (the crossings of RAMP
   taken from a rerun of the front-end deck at tt). RAMP's capacitance is
   highest just above 0 V with this comparator (1314 fF at 25 mV against
   1236 fF at 175 mV in phase 0), and the injection deck took the START step
   from the ramp's line through 60 and 120 ns, where the capacitance is lower.
   That line ran back too steeply and made the step 0.7 mV too large, so the
   extra charge near 0 V entered both the step and the capacitance levels. The
   line now runs through 10 and 30 ns, and the capacitance probe uses six levels
   from 0.025 to 0.275 V. The model's t0, t1 and t2 are 0.71, 1.00 and 0.92 ns
   from the transistors' and its dC is 0.36 fF below theirs (``model`` at tt).

RAMP floating in the guard cycle
   RST fell one cycle before START, so RAMP floated for 101 ns on whatever the
   switches leaked into it (see the entry on the far nets under Switches and DAC
   drive). The guard state is gone: the last reset cycle tests the synchronised
   STOP, and RST falls on the edge that raises START. The state register drops
   to two bits, and each phase is a cycle shorter. ``seqbench`` reports 0
   failures in 4,483 checks and the planted ``err_on_stuck_stop`` 12. The flow
   gives 8.896 and 0.411 ns of setup and hold slack at the slow corner, 9.539
   and 0.146 ns at the fast one, no routing violations and 191 cells (209
   before). ``supply`` at tt gives 30.44 uA (analog 22.07, logic 8.37) against
   31.0 uA, and ``frontend`` at tt gives +0.466, +0.391 and +0.307 fF at -50, 0
   and +50 fF (DAC array extracted) against +0.447, +0.381 and +0.299 fF.

Noise floor
-----------

``sizing/noise_floor.py`` works out the floor of the noise per ramp at tt for
phase 1 (C = 1.62 pF, V_th = 0.3 V, I = 1 uA, so T = 486 ns) from the gm/ID
tables. It is a hand analysis of the thermal terms and no simulation of the
circuit. Flicker noise, the decision stage and the bench's source resistors
come on top.

* The reset term is sqrt(kT C)/V_th.
* The DAC term is sqrt(2 k T gamma (gm/ID) C V_th)/V_th, independent of the
  current. The kit's PMOS gives gamma of 1.4 to 1.55 at L = 10 um in the
  tables' drain noise, not the textbook 2/3. The charge-path spectrum of the
  ``noise`` bench at tt and 1 MHz gives 1.40 against the array's gm
  (extracted array).
* The bias filter's kT/C on 12 pF is held over the whole ramp, so its term is
  (gm/ID) C sqrt(kT/C_f) and falls in proportion to the unit's gm/ID.
* The comparator term is taken for a first stage with one pole at tau = 20 ns
  (a 12.5 MHz noise band), a pair at gm/ID 22 and loads at a quarter of that.

The headroom sets the lowest gm/ID of the unit source. At ss_cold the source
and the cascode are 127 and 198 mV beyond VDsat (``dac`` bench), and each must
keep 50 mV. With VBPC as drawn only the source's margin can be spent, 77 mV of
extra VDsat, which allows gm/ID 6.0. If VBPC is moved so that the cascode gives
up its margin as well, 225 mV are free and gm/ID 3.35 fits.

Within the 45 uA supply row the comparator gets 24.7 uA (7.3 uA for the other
analog blocks, 13 uA for the logic). With 4 uA assumed for the decision stage
the first stage's tail can take 20.7 uA, which gives 14.4 nV/rtHz.

=====================  =========  ======  ======  ==========  ==========  =====
Unit source            gm/ID      Reset   DAC     Filter      Comparator  Total
=====================  =========  ======  ======  ==========  ==========  =====
As drawn               9.6        0.273   0.784   0.289       0.275       0.921
VBPC as drawn          6.0        0.273   0.632   0.181       0.275       0.763
VBPC moved             3.35       0.273   0.489   0.101       0.275       0.632
=====================  =========  ======  ======  ==========  ==========  =====

All terms are in fF rms. The 0.7 fF stretch is reachable only with every
term near its floor. The DAC and filter terms are taken up with the DAC array
later, together with its headroom and the filter resistor. The comparator term
at other currents is 0.56, 0.40 and 0.32 fF for a 5, 10 and 15 uA tail.

Drawn DAC array, nine-segment unit
----------------------------------

Figures in this section come from the extracted array. DRC, LVS, the coupling
and the nominal DNL and INL are from ``signoff run signoff/dac_array.toml`` on
commit f7954bc (build/work/layout/run2), the rest from ``signoff sim`` runs in
build/work/layout.

Layout still of the two-segment unit
   With the unit source at nine 10 um segments in series, LVS found 291
   transistors in the layout against 746 in the schematic. The unit is now three
   strips of three segments, 4.4 x 35.6 um. The left strip runs down from VDD, a
   Metal1 jumper joins its foot to the right strip's, an active bridge joins the
   right strip's top to the middle one, and the middle strip comes down through
   the cascode into the steering pair on its axis. The source gates are three poly
   rows across the strips, joined by a spine on each side. The floorplan and the
   dummy ring are unchanged, and the array is 71.2 x 180.5 um (12848 um2) against
   66.2 x 75.5 um. The dummies are drawn as the units, with every gate on VDD, so
   they still match ``dac_unit`` in LVS.

Bit lines coupled unequally to the bias lines
   In the former drawing C(D_k, VBP) - C(DB_k, VBP) was -0.50, -0.34, -1.72,
   -1.35 and -2.07 fF for bits 0 to 4, and the VBPC differences reached +2.91 fF.
   The DB straps passed between the VBP gates and DB2 ran on the track beside the
   VBP bus, so each START and STOP would kick the filtered bias. Now every shape
   on VBP and VBPC is symmetric about the steering pair's axis (the gate rows with
   both spines, the cascode contacted on both sides of the middle strip, straight
   buses on Metal2), and the D and DB straps are mirror images across it. The bit
   lines leave through holes in a VDD plane on Metal3 and run above it, with the
   straps on Metal5 and the tracks on Metal4. ``capmeter/coupling.py`` (bench
   ``coupling``, row ``bitline_coupling``) gives:

   ===  =========  =========  ==========  ==========
   Bit  D - VBP    DB - VBP   D - VBPC    DB - VBPC
   ===  =========  =========  ==========  ==========
   0    0.0110     0.0110     0.0636      0.0636
   1    0.0219     0.0219     0.1272      0.1272
   2    0.0376     0.0376     0.2543      0.2543
   3    0.0783     0.0783     0.5087      0.5087
   4    0.1480     0.1464     1.0174      1.0174
   ===  =========  =========  ==========  ==========

   All values are in fF. The worst difference is 0.0016 fF (bit 4, VBP) against
   0.05 fF. It comes from the D4 riser, the bit riser nearest the array: with all
   bit risers 8 um further left every difference printed as 0.0000. We keep them
   where they are, since the residual is a thirtieth of the limit.

VDD plane too wide for the slit rule
   The first plane was one sheet with holes at the bit vias, and DRC failed it
   on Slt.c.M3 (Metal3 more than 30 um wide needs slits). Two 0.6 um breaks now
   cross each row, 3.4 and 28.4 um above the steering pair. Magic couples shapes
   up to 8 um apart, so the bit tracks were pulled into an 8 um band more than
   8 um from either break. The only bit-line shapes near a break are a unit's two
   straps, and they cross the lower one over that unit's symmetric gates. The
   plane stays whole over the bit risers, which joins its parts to the VDD rails.

Heavier bit lines and OUT
   The plane raises the wiring capacitance of the bit lines, which run over it,
   to 9 to 70 fF (5 to 29 fF before), and of OUT, which runs under it, to 47 fF
   (22 fF before). The drive still makes before it breaks: ``switches`` at ff_hot
   with the extracted array gives 123.5 ps of overlap at START and 39.8 ps at STOP
   (build/work/layout/switches_ff), against 86 and 25 ps with the former drawing
   in the CI run of 4c49dc3.

VBP's step read as a spike at START
   With a window of 300 ns after each START, then of 20 ns, the front end at tt
   and +50 fF read a VBP step of 27.8 uV on the extracted array (runs
   build/work/main/fe_tt and fe2_tt) against 2.8 uV on the schematic array.
   VBP's lowest point lay 0.7 ns after START and VBP was back within 2 uV of
   its level 2 ns later. It is a spike while the drive makes before it breaks
   (DB falls 86 to 205 ps before D rises), because each of D4 and DB4 couples
   to VBPC by 1.02 fF and VBPC to VBP by 6.8 fF. The charge returns once both
   lines have swung, so the row now compares VBP's mean over 5 to 25 ns after
   START with its mean over the 20 ns before. The extraction also couples OUT
   to VBPC by 7.4 fF, and VBPC follows RAMP by about 3.5% (1.7 mV at 48.8 mV of
   RAMP, 100 ns after START). That part depends on RAMP's voltage alone, the
   same in every phase, and the extracted array's dC stays within 0.011 fF of
   the schematic array's at tt. A 1.2 pF capacitor from VBPC to VDD cut the
   spike to 18.9 uV and was not kept.

rhigh singular with four bends
   With the filter resistor drawn as five 8 um squares (b=4), every block deck
   of the model bench printed 'singular matrix' at the resistor's inner node
   n.xbias.xrf.nr1#i2 before gmin stepping recovered, and the model bench
   treats that line as an aborted run. The same resistor with nine bends, or
   drawn straight, gives no such line. It is now one straight 42.5 um strip,
   140 kOhm at tt as before.

Charge-path noise attempts
   We took the charge path's noise up with the redraw, at tt and in the worst
   phase, with the comparator of the band-limited cut unchanged. All terms are
   in fF rms from the ``noise`` bench (estimate from .noise).

   ==============================  =====  =====  ======  ==========  =====
   Attempt                         Reset  DAC    Filter  Comparator  Total
   ==============================  =====  =====  ======  ==========  =====
   Two segments, gm/ID 9.6         0.288  0.844  0.277   0.818       1.241
   Nine segments, 12 pF, 140 kOhm  0.289  0.743  0.130   0.822       1.153
   Nine segments, 6 pF, 140 kOhm   0.289  0.733  0.164   0.822       1.151
   ==============================  =====  =====  ======  ==========  =====

   The first row is the CI run of commit 4c49dc3 (worst phase), the second a
   copy of the present tree with the 12 pF filter capacitor (startup at ss_cold
   45.0 us, against 34.0 us with 6 pF), and the third the present tree
   (build/work/main/noise_tt), all with the extracted array. The DAC term fell
   by less than the square root of gm/ID predicts (0.59 fF), so we take about
   0.4 fF of it to be flicker noise and the cascode's and steering pair's
   share. The comparator term alone is 0.82 fF, so neither the 0.8 fF target
   nor the 0.7 fF stretch can be reached by the charge path. With the DAC term
   at 0.73 fF even a silent comparator would leave 0.80 fF, so the stretch
   also needs the unit source below gm/ID 4.7, which the margins at ss_cold
   (81 and 100 mV) allow only if VBPC is moved again, as in the floor analysis.

Benches stalled at ss_cold
   Beside the ``dac`` and ``biasstep`` benches, every deck that holds the
   nine-segment array and starts from an operating point without a node shunt
   stalled in gmin stepping at ss_cold: the ``noise`` bench stood in its second
   operating point after 20 minutes, the model's injection and phase decks hit
   the block runs' 15-minute time-out, and the ``switches`` bench ran for over
   12 minutes in the CI run of commit 4334b35. Each now has the front end's
   1 TOhm shunt on every node. The noise bench then takes about 15 minutes at
   ss_cold (0.958 fF, build/work/main/noise2_ss_cold), the model's block runs
   210 s and the switches bench 104 s.

CI time with the nine-segment array
   A unit has 12 devices where it had 5, so a co-simulated front-end run took
   about 250 s of CPU against about 100 s, and the 45 front-end runs of the
   configuration took the clean-clone CI of commit 4334b35 to 80 minutes. In
   one front-end run at tt, ngspice's rusage gave 206 of the transient's 238 s
   to loading the devices (15688 time points, 2.7 iterations each), so the time
   follows the device count and the time points. The changes, each checked with
   one run against the same run before it:

   - Dummies: the 34 dummies held 408 of the array's 780 devices while they only
     shape their neighbours. Each is now drawn with its three gate rows as one
     that covers the 0.3 um gaps (cell ``dac_dummy``, one 0.6 x 30.6 um device a
     strip, six devices), which leaves 576. DRC and LVS are clean. A front-end
     run at tt (+50 fF, extracted) takes 195 s against 242 s, and dC reads
     -0.0722 fF against -0.0637 fF (schematic array: -0.0730 fF).
   - Run length: the transient stops three cycles after DONE rises, through a
     node HELD that follows DONE by 300 ns, where it ran to a fixed stop that the
     slowest corner needs. The same run takes 168 s and reads the same dC.
   - Bigger time steps were tried and dropped: at a 1 ns step a run at tt took
     193 s with dC 0.008 fF lower, but the runs at ss_cold (+50 fF) and at ff_hot
     (mismatch sample 2) stopped with a time step too small at VREF as the
     comparator switched; at 2 ns so did the run at tt. The step stays 0.5 ns.
     KLU in place of the default solver saved 5%, and KLU breaks .noise.
   - farnets: the operating point at ss_cold fell back to gmin stepping for
     about 7 minutes a run. With the node shunt it takes seconds, but the shunts
     that each selected path brings moved RAMP's bias through the 10 GOhm probe
     resistor by some mV and far_reftop by -0.20 fF at tt. The probe resistor is
     now 100 MOhm, which adds under 0.001 fF in quadrature at 1 MHz; far_reftop
     and far_cx then agree with the unshunted bench within 0.01 fF at all three
     corners (+50 fF).
   - noise: its three transients of the test comparator at a 0.1 ns step took
     about 150 s each at tt, since they carry both arrays. At 0.5 ns they take
     about 55 s and read out2's slopes 0.5, 0.3 and 0.1% lower; the bench takes
     309 s at tt and reads 1.1514 fF.
   - switches: the shunt of commit 28b9f2d takes its run at ss_cold to 67 s.
     The drive's rows then still carried the array into every run of the bench,
     the ten mismatch draws of ``switch_leak`` and the ``select_gates_narrow``
     fault's runs included (78 s each in the CI run of commit 48744e1). The drive
     and its array are now a bench of their own, ``drive``, with the three drive
     rows; ``switches`` keeps the select network alone and no longer needs the
     shunt. At the three corners the overlaps read 183.4, 297.3 and 123.5 ps at
     START and 75.0, 160.0 and 39.7 ps at STOP, within 1 ps of the joint bench,
     and each bench takes about 32 s.
   - biasstep: at a 10 ns step in place of 2 ns the three corners read the same
     overshoots (0 and 0%, 0 and 1.028%, 0 and 0%) in about 35 s against 146 s.
   - noise: the trip sweep went from 0.15 to 0.45 V in 50 uV steps, 6000
     operating points with both arrays. A sweep in 1 mV steps and one in 10 uV
     steps over 4 mV around its trip read the same trip offsets (+0.502, +1.299
     and -0.429 mV at tt, ss_cold and ff_hot) and the same noise at the three
     corners (1.1514, 0.959 and 1.3162 fF).

   The clean-clone CI run of commit 48744e1 (dummies, run length, farnets and
   the noise step) took 31.2 min (1870 s), and that of commit 93c05fe, with the
   drive bench, biasstep's step and the trip sweeps as well, 28.6 min (1718 s):
   1623 s for the capmeter rows, 45 s for its faults. The front end's 45 runs
   took 9937 s of the rows' 12865 s of run time.

DAC cascode margin at 85 C and 1.08 V
   ``make crossings`` on commit 1790f13, the first crossing runs with the
   nine-segment unit, gives the unit cascode 11.9 mV below saturation at ff,
   85 C and 1.08 V, and 23.0 mV of margin at ss, 85 C and 1.08 V, against the
   50 mV budget (dac bench, code 31, OUT at 0.35 V). The source keeps 181 and
   113 mV there, and at ss_cold (1.08 V) the source has 81 mV and the cascode
   100 mV. VBPC is a PMOS diode stack from VDD, so the cascode node sits a
   fixed VSG difference below VDD: the source margin does not move with the
   supply, and all of the 240 mV between 1.32 and 1.08 V comes off the cascode,
   whose steering node follows OUT. No fixed shift of VBPC mends both: the
   cascode needs about 62 mV more at ff and 85 C, and the source can give only
   31 mV at ss_cold. The way out is a VBPC that follows ground, so that the
   supply falls on the source, which has the spare at 85 C; it is not tried
   yet and the row stands in signoff/pending. In a measurement at code 20 RAMP
   peaks at 0.33 V, 20 mV below the row's OUT, and dC at ff, 85 C and 1.08 V
   reads -0.14 fF (dc_error_ff_low_supply).
