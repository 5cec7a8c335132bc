Model of the crossing times and noise
=====================================

The model (``capmeter/model.py``) predicts each crossing time from block figures,
so that the transistor front end can be checked term by term and the step and
the DAC code can be swept without a transistor run. Every parameter comes from a
block deck that the ``model`` command bench runs at signoff's corner. Nothing is
typed in or taken from another bench's run.

Equations
---------

For phase k = 0, 1, 2 (Cp, Cp + Cref, Cp + Cx) the time from START to STOP is::

   t_k       = t_d(S_k) + (C_k V_th - Q_k - Q_leak,k) / I + lag_k
   S_k       = I(V_th) / C_k
   lag_k     = -Ron C_far,k^2 / C_k
   Q_k       = Q_release,k + Q_start,k
   Q_leak,k  = C_k V_th leak_k / I

* t_d(S) is the comparator's delay from its own trip crossing to STOP at
  mid-rail, interpolated in log S between the characterised slopes. The model
  refuses a slope outside them.
* I(V) = I_0 + g V is the DAC's current with its output conductance. The charge
  term integrates C_k dV / I(V) from Q_k/C_k to V_th, so I is the time-weighted
  mean current over the ramp.
* The far plate trails RAMP by Ron C_far S, so the charge it holds at the
  crossing is short by Ron C_far^2 S and the crossing comes early. C_far is
  everything beyond the select switch: the dummy routing in phase 0, Cref and
  its routing in phase 1, Cx and its routing in phase 2.
* Q_k holds the charge left on RAMP by the reset release and the step at
  START (the steering pairs' charge and the drive's delay), both read as
  charge on C_k. The sequencer releases RST on the START edge, so the deck
  does too, and the release charge then falls inside Q_start.
* leak_k is the switches' mean current into RAMP while RAMP runs from 0 V to
  V_th in phase k: the ramp reset's leakage, the two deselected selects' and
  the selected path's far reset. The ramp spends C_k / I seconds on each volt,
  so the charge that leaks in is C_k V_th leak_k / I. It grows as 1/I against
  the ramp's own charge, so low codes feel it most, and a leakage equal in
  every phase still cancels in the ratio. Only its difference between phases
  moves dC.

dC comes from the three modelled times through ``capmeter.recover``, as
(START, STOP) edges, so that the tester's arithmetic is the one used.

The noise of one ramp, in capacitance referred to the threshold, is the root sum
of squares of four terms, each printed on its own:

* reset: sqrt(kT C_k) / V_th;
* DAC: the channel noise of the array at OUT, integrated through the ramp window
  sin^2(pi f T)/(pi f)^2 from 10 kHz with T the phase's own charge time;
* bias filter: the VBP noise times the array's gm, through the same window;
* comparator: C_k sqrt(integral of S_v G from 10 kHz) / V_th, with S_v the
  comparator's noise at its decision node (out2) referred to the input, at the
  trip point where out2 sits at mid-rail, and G(f) the power gain from INP to
  out2 over its value at 10 kHz, both from the same .noise analysis. The
  integral is the noise at out2 divided by the low-frequency gain squared, so
  it holds both stages. The integral of G is the equivalent noise band, 1/(4
  (tau1 + tau2)) for two poles.

The comparator's term is split in two. The first stage's share is the
first stage's own input-referred noise S_1 (from the analysis at out1 and
out1b) through the same G, and the decision stage's share is the rest,
(S_v - S_1) through G. The model and the ``noise`` bench print both parts in uV
rms at the input, and beside them the first stage alone through its own
transfer and its band, which the transient check needs.

The window and band integrals are those of ``capmeter/noise_post.py``. For dC
the three ramps are taken as independent, weighted by the partial derivatives of
(t2 - t1)/(t1 - t0) Cref, and the average of N measurements falls as 1/sqrt(N).
At other codes the DAC variance scales with the code and the filter term with
its square.

Parameters
----------

Each deck is in ``benches/model/`` and is built into a run deck from signoff's
header and cells, so the DAC array is the extracted one. The front end is
``benches/frontend.sp`` as it stands in the tree at run time, with only
``cx_step`` set by signoff.

==================  ==========================  ==================================================
Parameter           Deck                        How
==================  ==========================  ==================================================
t_d(S), t_r(S)      comparator.sp, 8 runs       comparator biased from the bias cell with R_ext,
                                                ramp from 0 V through 1 kOhm at 0.06, 0.1, 0.17,
                                                0.3, 0.5, 0.8, 1.3 and 2.0 V/us
V_th                comparator.sp               DC sweep, own trip at the stage-2 output
I_0, g, codes       dac.sp                      bias and array, every code, OUT from 0 to 0.3 V
C_k                 phases.sp                   front end with START high, RAMP swept by a probe
                                                at 1 V/us up and down through six levels,
                                                0.025 to 0.275 V; mean of the six
Ron, C_far, Cref    switches.sp                 switches cell, RAMP held at 0.3 V, 1 V AC on the
                                                selected far pin with its loads; Cref from the
                                                cell's own capacitor element
leak_k              switches.sp                 one switches cell with RST low set to each
                                                phase's selects, RAMP swept from 0 V to V_th,
                                                trapezoidal mean of the current into RAMP, as
                                                the switches bench prints it
Q_release, Q_start  injection.sp                front end, three phases with 300 ns ramps, RST
                                                released with START; RAMP held and just before
                                                START, and the ramp's line
                                                through 10 and 30 ns taken back to START
spectra, gm         noise.sp                    .noise of the array with its bias filter, of VBP,
                                                and of the comparator at its trip point, output
                                                at out2 and, for the first stage's share, at
                                                (out1, out1b), each referred to the input
==================  ==========================  ==================================================

Terms at tt
-----------

From ``signoff sim signoff/capmeter.toml model --corner tt --at
cx_step=50f`` on the tree of commit fdd6314, with the nine-segment DAC units and
the array redrawn (tt, code 20, +50 fF). The model's parameters come from the
block decks above; the transistor figures are the whole front end with the
extracted DAC array and the other blocks as schematics.

=============================  =========  =========  =========
Figure                         Phase 0    Phase 1    Phase 2
=============================  =========  =========  =========
C_k (fF)                       1294.1     1794.1     1844.4
S_k (V/us)                     0.769      0.554      0.539
t_d(S_k) (ns)                  30.32      31.51      31.61
Q_k on RAMP (mV)               -5.92      -4.32      -4.20
Q_release, Q_start (fC)        -0.00,     -0.00,     -0.00,
                               -7.66      -7.75      -7.75
leak_k (nA)                    0.017      0.017      0.017
Leakage in t_k (ns)            -0.007     -0.009     -0.009
C_far (fF)                     111.0      610.8      661.0
lag_k (ns)                     -0.006     -0.121     -0.138
Model t_k (ns)                 428.98     581.23     596.48
Transistors t_k (ns)           430.49     582.57     597.83
Model less transistors (ns)    -1.52      -1.34      -1.35
Noise per ramp (fF rms)        0.95       1.15       1.17
=============================  =========  =========  =========

The common parameters are V_th = 300.51 mV, I_0 = 0.9947 uA with
g = -0.02 nS, Ron = 581 Ohm on each select path and Cref = 499.77 fF. The
model's dC is 50.083 fF against the transistors' 50.164 fF, so
``agreement_ff`` is -0.08 fF. The row ``model_agreement`` holds it within
1.5 fF, and the project rows ``model_t0`` to ``model_t2`` hold each time within
2 ns. Every modelled time is 1.3 to 1.5 ns short of the transistors', against
0.44 ns or less with the two-segment units and the former array. That part is
nearly common to the three phases, so it cancels in the ratio, and t2 - t1
differs by 0.007 ns. Which term the larger units' start misses is not yet
known.

The phase-1 noise terms are 0.29 fF reset, 0.73 fF DAC, 0.16 fF bias filter and
0.82 fF comparator, 1.15 fF in all. The noise of dC from three ramps is 1.71 fF
rms, 0.43 fF for an average of 16 measurements and 0.21 fF for 64. The run took
6.1 minutes, the front end running beside the block decks.

Comparator noise: transient check
---------------------------------

Devices are silent in a transient, so ``make noise-check``
(``signoff sim benches/outside_ci.toml noisecheck --corner tt
--at cx_step=50f``, ``capmeter/noise_check.py`` with
``benches/model/comparator_noise.sp``) runs the block decks for the phase-1
slope and the spectra, then puts the comparator's noise back where it arises,
as two seeded ``trrandom`` sources. Each holds Gaussian steps of 0.2 ns (type
2, sigma then mean), white to about 2.5 GHz, with sigma = sqrt(S_w / (2 x 0.2
ns)) for a white level S_w:

* At the comparator's input, in series with the ramp, for the first stage.
  Its S_w gives the first stage's own variance (the integral of S_1 G_1)
  through the first stage's own band.
* In series with the gate of xdown, for the decision stage. Referred to its
  input (out1 - out1b) the decision stage's noise is S_dec = (S_v - S_1)
  |H_1|^2, and S_w gives its variance at out2, the integral of S_dec
  |H/H_1|^2, through the path from that source to out2.

The second source needs a noisy copy of the comparator. The check takes the
comparator's subcircuit from signoff's cell netlist, renames it
``comparator_noisy`` and inserts the source between out1b and xdown's gate,
so it never holds a second hand-written cell. It fails if the subcircuit or a
single xdown line is missing. The path from the source to out2 comes from an
AC run of that copy at the trip point (``benches/model/decision_transfer.sp``),
weighted by the held steps' sinc^2 spectrum. It is not |H/H_1|^2 from the two
noise analyses. Above about 100 MHz the input reaches out2 by paths other than
the differential first-stage output, so that ratio rises again, and its
integral to 10 GHz (917 MHz at tt, against 11.5 MHz for the source's own
path) would set the source far too low. The check
fails if the source's low-frequency gain to out2 differs from |H(0)/H_1(0)| by
more than 25%.

Both levels follow the estimate, so the check tests the estimate and not a
level of its own. The steps start a third of a step late, because a step on
the ramp's corner stalls the solver. The comparator is biased from the bias
cell with R_ext and driven through 1 kOhm at the phase-1 slope, and 64 seeds
run two at a time. The spread of the STOP edge is converted to capacitance as
the noise bench does, times the slope and C_1 over the threshold, and printed
with its 90% interval (chi-square on 63 degrees of freedom) beside the
estimate. The estimate stands if the two agree within 25%, and the check
fails otherwise. A test runs the input source line alone in ngspice and checks
that the held steps have the set sigma and a Gaussian kurtosis.

The first version of the check drew uniform steps (type 1), whose rms is
sigma/sqrt(3), and so read the comparator term low by sqrt(3). The integrating
two-stage comparator was then run once more with Gaussian steps of 0.2 ns, at
the white level of the former band estimate (15.26 nV/rtHz, averaged over
1/(1.5 t_r)). That run used the check's seeded deck and spread with C_1 and the
slope from the phase capacitance and DAC decks at tt, and took 10.4 minutes of
CPU in all.

===============================  ===================
Figure at tt, phase-1 slope      Value
===============================  ===================
Slope, C_1                       0.549 V/us, 1.825 pF
STOP spread, 64 seeds            0.183 ns rms
Same in capacitance              0.612 fF rms
90% interval                     0.535 to 0.718 fF
Band estimate, 1/(1.5 t_r)       0.80 fF rms
===============================  ===================

The band estimate is the comparator term of the terms at tt above. It was
conservative by a factor of 1.3 for that comparator.

The check with both sources was run once on the comparator of commit 7afe2a9
(band-limited first stage, decision copies at 0.6 of the load current and a
2.5 x 2.5 um cap_cmim on out2), with ``make noise-check`` at tt, the DAC array
extracted and the other blocks as schematics. It took 11.6 minutes of CPU.

=================================  ==========================================
Figure at tt, phase-1 slope        Value
=================================  ==========================================
Slope, C_1                         0.569 V/us, 1.760 pF
Input source                       30.2 nV/rtHz (sigma 1.51 mV), first stage's
                                   band 10.3 MHz
Source in xdown's gate             42.9 nV/rtHz (sigma 2.15 mV), gain 35.1 to
                                   out2 (34.3 from the spectra), band 11.5 MHz
Band of |H/H_1|^2 to 10 GHz        917 MHz
STOP spread, 64 seeds              0.296 ns rms
Same in capacitance                0.983 fF rms
90% interval                       0.859 to 1.154 fF
Estimate, phase 1                  0.760 fF rms (first stage 0.425, decision
                                   stage 0.630)
=================================  ==========================================

The seeded spread was 1.29 times the estimate, so the two did not agree within
25% and that estimate did not stand at tt. The spread was the larger, and the
whole 90% interval lay above the estimate. Run one source at a time on seeds
65 to 128, the input source agreed with the first stage's share (0.411 against
0.425 fF) and the decision source read 1.48 times its share. In a noiseless
ramp out2 crosses mid-rail at 17.3 V/us, against |H(0)| S = 27.0 V/us: it
decides before it has reached its steady slope, so its own noise is turned
into time by the slower slope.

The estimate now scales the decision stage's share by that lag, |H(0)| S over
out2's slope at its crossing, which the noise bench measures in a ramp at each
phase's slope and the model takes from ``comparator.sp`` at each characterised
slope. The first stage's share is kept as it is, because its noise reaches out2
through the same slow path as the ramp. With the pair shortened to L = 0.5 um
(gain 2.0, a 17 x 17 um cap_cmim across out1 and out1b), the check on commit
fccdc53 (``make noise-check`` at tt, 64 seeds) gave:

=================================  ==========================================
Figure at tt, phase-1 slope        Value
=================================  ==========================================
Slope, C_1                         0.562 V/us
Input source                       23.0 nV/rtHz (sigma 1.15 mV), first stage's
                                   band 16.4 MHz
Source in xdown's gate             42.9 nV/rtHz (sigma 2.14 mV), gain 35.0 to
                                   out2 (34.3 from the spectra), band 11.5 MHz
STOP spread, 64 seeds              0.230 ns rms
Same in capacitance                0.765 fF rms
90% interval                       0.669 to 0.898 fF
Estimate, phase 1                  0.812 fF rms (first stage 0.522, decision
                                   stage 0.622 with its lag)
=================================  ==========================================

The spread is 0.94 times the estimate, within 25%, so the estimate stands at
tt and errs on the high side.

Sweep over step and code
------------------------

``make model-sweep`` runs the block decks alone at tt, ss_cold and ff_hot
(``signoff sim benches/outside_ci.toml modelblocks --corner CORNER
--at cx_step=50f``), then ``capmeter/model_sweep.py`` sweeps the step from -100
to +100 fF in 25 fF steps and the code from 4 to 31. It writes
``build/model/sweep.csv`` and ``build/model/sweep_table.rst``. The error is the
model's dC less the true Cx - Cref. The slopes reached are about 0.11 to
1.19 V/us at tt, 0.08 to 0.94 at ss_cold and 0.13 to 1.42 at ff_hot (each
corner's code-20 slopes scaled by code and load), inside the characterised 0.06
to 2.0 V/us.

=======  ================  ==================  ================  ================  ===================  ==========================  =======================  =============================
Corner   Worst error (fF)  At code, step (fF)  Code 20, -100 fF  Code 20, +100 fF  Leakage, worst (fF)  Leakage in t1, code 4 (ns)  Noise per ramp (fF rms)  Noise of dC, code 20 (fF rms)
=======  ================  ==================  ================  ================  ===================  ==========================  =======================  =============================
tt       -0.363            31, +100            +0.243            -0.293            -0.0000              -0.226                      0.98 to 1.23             1.61
ss_cold  +0.133            26, -100            +0.029            -0.032            +0.0000              -0.084                      0.85 to 1.04             1.29
ff_hot   -0.889            29, +100            +0.192            -0.756            +0.0007              +10.087                     1.05 to 1.38             1.90
=======  ================  ==================  ================  ================  ===================  ==========================  =======================  =============================

The sweep is ``make model-sweep`` on commit 1790f13 (model, from block runs
with the DAC array extracted). The noise of dC in this table is at step 0, and
the noise per ramp is phase 1's over every code and step. The modelled error
stays under 1 fF, inside the 4 fF limit and the 1.5 fF stretch. It is largest
at ff_hot, at code 29 and +100 fF. It holds only the terms above.
In the sweep, Q_k of phase 2 is held at its value at +50 fF.

The leakage column is the model's dC less the same model with leak_k at zero,
and the next column is the leakage's share of t1 at code 4. At ff_hot the
switches leak 1.12 nA out of RAMP in every phase, mostly through the ramp
reset, which delays t1 by 10.1 ns at code 4 while dC moves by under 0.001 fF. The block decks are nominal, so the three phases leak alike.
Under mismatch only the difference between phases counts: ``switch_leak``
holds the Cref phase less the Cx phase within 0.1 nA rms at ff_hot (0.047 nA
rms in 10 draws), about 0.15 fF of dC at code 20, and five times that at
code 4.

Planted fault
-------------

``tests/faults/select_gates_narrow.patch`` draws the three select paths' NMOS
and PMOS a tenth as wide. On a patched copy of the tree the ``switches`` bench
gave ``ron_ohm`` = 16.8 kOhm at ss_cold against the 2000 Ohm limit of
``switch_ron``, so the fault fails that row. The ``model`` bench at tt on the
same copy gave Ron = 6414 Ohm on each path against 581 Ohm, lag_1 and lag_2 of
-1.36 and -1.56 ns against -0.12 and -0.14 ns, and t_1 and t_2 7.9 and 10.5 ns
before the transistors', so it missed ``model_agreement`` (-6.69 fF),
``model_t1`` and ``model_t2`` as well. The transistors' dC moved by 0.18 fF
only. The phase-capacitance deck, whose probe ramps at 1 V/us, read C_1 and C_2
43 and 51 fF low on the patched copy, because the far plate trails that far
behind, so the model does not hold for a select path that slow.

Not run
-------

The model bench runs at tt in CI. Its block decks were run at ss_cold and
ff_hot for the sweep, without the transistor front end, so the times are
compared with the transistors at tt alone. Mismatch is not modelled.
