Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures
come from ``signoff sim`` runs of the named bench on the schematic.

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
