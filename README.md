# SuccessiveRampCapMeter

SuccessiveRampCapMeter is a charge-controlled capacitance front end for the built-in self-test of a capacitive MEMS accelerometer, in IHP SG13G2 on sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C.
One programmable current charges three loads in turn from ground to a 0.3 V threshold: the ramp node alone (Cp, time t0), Cp with the on-chip 500 fF Cref (t1), and Cp with the MEMS capacitor Cx (t2).
The tester times the comparator's STOP edge against START in each phase and computes

    dC = Cx - Cref = (t2 - t1) / (t1 - t0) * Cref

Any crossing time that is affine in the load cancels in this ratio, so the current, the threshold, the comparator's offset and constant delay, and injected charge that does not depend on the load all drop out.
This is the charge-control method of Basith's master's thesis on a readout circuit with built-in self-test for capacitive MEMS (University of Windsor), Chapter III, section 3.2, equations 3.2.1 to 3.2.7.
What is left are terms that are non-linear in the load, and the design keeps them small: a third, dummy select path so that every phase carries exactly one closed switch, matched far-net loads, and a comparator whose delay barely depends on the ramp slope.

## Block diagram

```
 R_ext            VDD                                        VREF (0.3 V)
  |                |                                             |
 REF --[bias]-- VBP, VBPC --> [dac_array] --OUT--+-- RAMP --+--(+)[comparator](-)
  |               VBPCMP -------------------------|----------|--------'    |  |
 VSS                  D[4:0], DB[4:0] ^           |          |        STOP |  | STOPI
                                      |      [switches]      |             |  |
 CODE[4:0], START -------------> [dac_drive] <---------------|-------------|--'
                                                  |          |             v
                          RST, SELR, SELX --------'      REFTOP, CX, DUMTOP  STOP pin
```

`switches` holds the reset gate from RAMP to VSS, Cref (one cap_cmim) on REFTOP, and three identical select paths from RAMP to REFTOP, CX and DUMTOP, each with a far-side reset to a level node while deselected.
The level node is at VREF while RST is low, so that every off select gate sits below its source once RAMP has left 0 V and leaks far less, and at VSS while RST is high, so that the far nets never rise above 0.3 V and rest at VSS while the IP is idle.
The sequencer holds RST until the edge that raises START, so RAMP never floats before its ramp.
DUMTOP has no capacitor and is selected whenever SELR and SELX are both low.
`dac_drive` gives D_k = CODE_k and START and not STOPI, so the DAC current is dumped in hardware as soon as the comparator trips.
The stop is latched until START falls, because at ff, 1.08 V and 85 C leakage can pull RAMP back through the threshold while START is still high.

| Cell | File | Contents |
|---|---|---|
| bias | cells/bias.spice | wide-swing PMOS cascode mirror set by R_ext at REF (1.34 uA at tt with 338 kOhm), its main device 27 unit widths in nine 10 um segments as in the DAC unit; 6 pF MOS capacitor and a straight 140 kOhm rhigh filter on VBP, referred to VDD, which with the units' gates gives tau of about 3 us; VBPC from a 4 x 10 um diode fed by an uncascoded copy of REF; VBPCMP diode for the comparator |
| dac_array | cells/dac_array.spice, layout/dac_array.py | 31 unit cells, each its own instance, in a ring of 32 dummy units with 2 more beside the centre unit (a dummy has one 30.6 um gate a strip, 6 devices against a unit's 12); unit: nine 0.6 x 10 um PMOS source segments in series, 0.6 x 1 um cascode, 1 x 0.2 um steering pair; 50 nA at tt; drawn and extracted |
| dac_drive | cells/dac_drive.spice | NAND3 and inverter per bit, with a pass gate for DB, make-before-break into the drawn bit lines; a stop latch holds every bit dumped from the first STOP until START falls |
| switches | cells/switches.spice | transmission-gate selects (2.2 um NMOS, 3.8 um PMOS for charge cancellation), 0.3 um far-side resets to the level node, ramp reset (3.3 um NMOS, 5.7 um PMOS), local gates, Cref 18.2 x 18.2 um cap_cmim |
| comparator | cells/comparator.spice | band-limited first stage: PMOS pair 34/0.5 um on a 10 uA tail, NMOS diode loads, 0.5 uA bleeds and a 17 x 17 um cap_cmim across out1 and out1b (gain 2, tau 16 ns at tt); decision stage of 0.6 x load-current copies meeting at out2, with a 2.5 x 2.5 um cap_cmim there; four inverters to STOP (1 pF pin) and STOPI |
| capmeter | cells/capmeter.spice | the top cell with estimated wire loads between the blocks |

## Ports of capmeter

| Port | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; one supply for analog and drivers |
| REF | analog | external resistor to VSS; 338 kOhm sets I_REF = 1.34 uA at tt |
| VREF | analog in | comparator threshold, 0.3 V from a source of at most 1 kOhm, as simulated (1 kOhm with 10 pF at the pin); also charges the deselected far nets when RST falls, with a charge at every START that differs by phase, so a reference behind a slow RC filter shifts dC and is not supported |
| RAMP | analog | ramp node; Cp (pad and wiring) is placed here |
| CX | analog | MEMS electrode; the comb capacitor's other plate is at VSS |
| REFTOP | analog | top plate of Cref; dummy routing matched to the MEMS routing on CX is placed here |
| DUMTOP | analog | far end of the dummy select path; matched dummy routing is placed here too |
| CODE[4:0] | digital in | DAC code, static during a measurement; code 20 gives 1.0 uA |
| RST | digital in | high: RAMP and the deselected far nets are held at VSS; low: the deselected far nets are held at VREF |
| SELR, SELX | digital in | select Cref or CX; never both; change only while RST is high |
| START | digital in | high: the DAC current flows into RAMP |
| STOP | digital out | high while V(RAMP) > V(VREF); low at every START |

The pad and routing that reach the MEMS electrode lie beyond the select switch, so they load CX in phase 2 only and would read as dC.
For that reason REFTOP and DUMTOP are brought out beside CX and must carry dummy routing matched to the MEMS routing.
Without it, 100 fF of MEMS routing reads as +99.9 fF of dC error at tt (frontend bench with the dummy routing removed, schematic).

## Results

Every figure below comes from `signoff run signoff/capmeter.toml` in the clean-clone CI run of commit 93c05fe, which ended SIGNOFF PASS with all 41 rows met at every corner and all four planted faults caught; `signoff/dac_array.toml` ended SIGNOFF PASS in the same run.
The frontend bench takes its phases from the sequencer's RTL through d_cosim at every corner.
The DAC array is simulated as extracted from its layout in every bench that holds it (frontend, farnets, noise, startup, biasstep, dac, drive, model); the other blocks are schematics with estimated wire loads between them.
The noise figure is an estimate from .noise (ngspice has no periodic noise analysis).
The dnl and inl rows run 20 fixed-seed mismatch samples at each corner, and the front end's mismatch rows 5 samples at each corner and step.
The datasheet (doc/datasheet.rst) carries the error budget, the noise with averaging and Cref's tolerance.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| dC error, -50 / 0 / +50 fF | within 4 fF | +0.052 / -0.001 / -0.072 | +0.128 / +0.068 / -0.006 | -0.005 / -0.077 / -0.154 | frontend | extracted array |
| supply current of the whole IP, code 20, one measurement | at most 45 uA | 29.8 (analog 21.4, sequencer 8.4) | | | supply | extracted array; routed sequencer, typical Liberty |
| capacitance noise per ramp, worst phase | at most 1.5 fF rms | 1.151 | 0.959 | 1.316 | noise | extracted array, estimate |
| bias start-up settling | at most 50 us | 28.0 | 34.0 | 22.9 | startup | extracted array |
| DAC DNL, worst of 20 samples | within 0.5 LSB | 0.035 | 0.040 | 0.031 | dac | extracted array |
| DAC INL, worst of 20 samples | within 0.75 LSB | 0.017 | 0.020 | 0.016 | dac | extracted array |
| comparator delay change, 0.6 against 1.0 V/us, timed from its own DC trip | within 3 ns | 1.75 | 2.15 | 1.69 | cmpdelay | schematic |
| model less transistors, dC at +50 fF | within 1.5 fF | -0.070 | | | model | model; extracted array |
| sequencer testbench failures | none | 0 | | | seqbench | RTL |
| sequencer outputs unknown after reset | none | 0 | | | seqreset | RTL |
| sequencer setup slack, slow / fast | at least 0 ns | 8.90 / 9.54 | | | seqflow | routed |
| sequencer hold slack, slow / fast | at least 0 ns | 0.411 / 0.146 | | | seqflow | routed |
| sequencer routing violations | none | 0 | | | seqflow | routed |
| stretch: dC error | within 1.5 fF | met | met | met | frontend | extracted array |
| stretch: noise at tt | at most 0.7 fF rms | 1.15 (missed) | | | noise | extracted array, estimate |

Rows of our own, from the design reviews' budgets and from the crossing runs:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| dC error under mismatch, worst of 5 samples at -50 and +50 fF | within 4 fF | +0.210 | +0.331 | -0.253 | frontend |
| dC error under mismatch at ff, 85 C and 1.08 V, worst of 5 samples at +50 fF | within 4 fF | | | -0.332 | frontend |
| dC error at ff, 85 C and 1.08 V, +50 fF | within 4 fF | | | -0.140 | frontend |
| model's t0, t1, t2 less the transistors' at +50 fF | within 2 ns | -1.52, -1.34, -1.35 | | | model |
| VBP's step at START, 20 ns means | at most 13 uV | 0.9 | 0.9 | 0.9 | frontend |
| far net REFTOP less Cref, against DUMTOP | within 0.3 fF | +0.003 | -0.001 | -0.004 | farnets |
| far net CX less Cx, against DUMTOP | within 0.3 fF | -0.006 | -0.001 | -0.006 | farnets |
| Cref from the circuit's capacitor less a copy's AC value | within 0.05 fF | 0.0000 | -0.0004 | 0.0000 | farnets |
| far-net mismatch inside switches | at most 0.3 fF | 0.0008 | 0.0022 | 0.0008 | switches |
| select and reset on-resistance | at most 2 kOhm | 580 | 1246 | 434 | switches |
| spread of the Cref phase's leakage less the Cx phase's, 10 draws | at most 0.1 nA rms | | | 0.047 | switches |
| drive overlap at START (make before break) | at least 0 ps | 183 | 297 | 124 | drive |
| drive overlap at STOP (make before break) | at least 0 ps | 75 | 160 | 40 | drive |
| D lines after STOPI falls back, START high | at most 100 mV | 0.00002 | 0.000001 | 0.0009 | drive |
| RAMP's peak in a measurement | at most 0.35 V | 0.331 | 0.330 | 0.332 | frontend |
| comparator tail VSD less VDsat, RAMP at 0, 0.3 and 0.35 V | at least 50 mV | 400 | 234 | 576 | cmpdelay |
| comparator kickback at VREF through 1 kOhm | at most 1 mV | 0.044 | 0.042 | 0.042 | cmpdelay |
| comparator current, larger of RAMP below and above VREF | at most 25 uA | 18.1 | 12.4 | 24.1 | cmpdelay |
| DAC source margin at the steering node | at least 50 mV | 162 | 81 | 248 | dac |
| DAC cascode margin at the steering node | at least 50 mV | 100 | 100 | 89 | dac |
| array current at code 20 after start-up | 650 to 1500 nA | 995 | 771 | 1214 | startup |
| bias loop overshoot after a 2% step at REF, REF and cascode node | at most 5% | 0 / 0 | 0 / 1.0 | 0 / 0 | biasstep |

The planted faults are `comparator_copies_long` (the decision copies ten times as long, aimed at cmp_delay_change), `bias_filter_long` (the filter resistor ten times as long, aimed at bias_startup), `select_gates_narrow` (aimed at switch_ron; it moves the model's Ron and lag terms), `err_on_stuck_stop` (aimed at sequencer_bench) and `dac_out_via_missing` (aimed at the array's LVS); in the CI run of commit 93c05fe all five were caught, `bias_filter_long` with 122.7, 134.1 and 88.5 us of settling at tt, ss_cold and ff_hot on the extracted array and `select_gates_narrow` with Ron of 6.4, 16.8 and 4.4 kOhm.

At tt the ramps take t0 = 430.5 ns, t1 = 582.6 ns and t2 = 597.8 ns at +50 fF (frontend, extracted array).
The noise terms at ff_hot, the worst corner, are 0.32 fF reset kT/C, 0.77 fF DAC current, 0.15 fF bias filter and 1.00 fF comparator in phase 2, which leaves 0.18 fF against the limit.
The comparator's noise is read at its decision node and referred to its input, with the decision stage's share scaled by how much slower than its gain predicts out2 crosses; a seeded transient check (`make noise-check` on commit fccdc53, 64 seeds at tt) gave 0.765 fF (90% interval 0.669 to 0.898 fF) against 0.812 fF from that estimate.
The extracted array's dC at tt and +50 fF is within 0.003 fF of the schematic array's (-0.0722 against -0.0749 fF, `signoff sim signoff/capmeter.toml frontend --corner tt --at cx_step=50f`, with and without `--schematic`, commit 1790f13's tree).

`make mismatch` ran 30 fixed-seed draws of the whole front end at +50 fF with the extracted array (doc/mismatch.rst, commit 1790f13): at tt the dC error has a mean of -0.040 fF, a standard deviation of 0.101 fF and a worst draw of -0.287 fF, and at ff, 85 C and 1.08 V, where the select network leaks most and the ramp current is lowest, -0.094 fF, 0.176 fF and -0.364 fF, against targets of 0.3 fF for the deviation and 1.5 fF for every draw.
Before the select network was changed, five draws at that crossing spread by 1.43 fF rms, because each deselected 3.3 um select leaked about 2 nA with its gate at its source and the paths differed under mismatch; with the deselected far nets at VREF during the ramp every off select sits below its source.

### Co-simulation

CLK (10 MHz) reaches the sequencer through a kit buffer, its outputs reach the phase pins through bridges with 2 ns edges, 1 kOhm and kit buffers, and STOP is fed back from the pin.
A tester model in the bench's wrapper (benches/cosim/frontend_cosim.sv) releases RST_N at 20 ns and raises GO for one cycle once READY is high.
The warm-up is set to 4 cycles in place of the product's 1024, and the run starts from its operating point with the bias settled, since the start-up row covers the settling after power-up.
Every run compiles the RTL with iverilog in its own run folder, and the tester's intervals are measured from START to STOP at the IP's pins.
A run ends three cycles after DONE rises, once the tester has read DONE and ERR, or at a fixed stop that the slowest corner needs if DONE never comes.

Against the earlier PWL phases, the sequencer runs the phases closer together (1.3 to 1.6 us from START to START, against 2.6 us), because START now falls 2 to 3 cycles after STOP.
That moved the dC error at tt and +50 fF from +0.20 to +0.32 fF and the supply current from 38.1 to 41.3 uA; the PWL bench with its phases 1.3 us apart gave +0.351 fF and 41.7 uA, so both moves follow the shorter phases and not the co-simulation (`signoff sim ... frontend --corner tt --at cx_step=50f` on both decks, working tree).
The supply current is averaged over one measurement, from the first START to DONE.

The run with the product's warm-up of 1024 cycles (`make frontend-full`, tt, +50 fF, on commit 586b407) starts the first ramp at 103.05 us, ends with DONE high and ERR low, and gives a dC error of +0.327 fF and 41.3 uA, against +0.325 fF and 41.3 uA with the 4-cycle warm-up in CI; its crossing times agree within 1 ps.
It took 33 min of CPU (user time of the command, part of it beside a CI run), against about 100 s for a run with 4 cycles.

### Model and sequencer

The model (doc/model.rst) predicts dC at tt within 0.07 fF of the transistors, and t0, t1 and t2 within 1.52 ns, from block runs at the corner; the times are all short by 1.3 to 1.5 ns, a part common to the phases.
Over steps of -100 to +100 fF and codes 4 to 31 its dC error stays within 0.9 fF at the three corners (`make model-sweep` on commit 1790f13).
The sequencer (doc/sequencer.rst) gates its registers with the kit's clock gate and is 209 cells after the stock flow, with 8.9 ns of setup slack at the slow corner, on STOP's 10 ns bound to its synchroniser; over one measurement it draws 9.1 uA (supply bench), against 25.2 uA ungated.

Open items, and every part of the specification not yet built, are listed in `signoff/pending`, which `make check` prints.

## DAC array layout

![DAC array](doc/dac_array.png)

The array is drawn by `layout/dac_array.py` (gdstk, devices drawn on the kit's layers) into build/gds/dac_array.gds, which is never committed; `layout/plot_dac_array.py` draws the picture above.
Each unit is three strips, 4.4 x 35.6 um, with three 10 um source segments in each. The middle strip lies on the steering pair's axis and ends in the cascode and the pair.
The units sit on a 13 x 5 grid, a 3 x 11 core inside a complete ring of dummy units whose gates are tied to VDD.
A dummy has a unit's outline, but its three gate rows are drawn as one that also covers the 0.3 um gaps between them, so each strip is one 0.6 x 30.6 um device; the array holds 576 devices where it would hold 780 with dummies drawn as units.
Each bit's units are placed common-centroid about the array's centre, with bit 0 at the centre:

```
D D D D D D D D D D D D D
D 4 3 4 2 4 3 4 2 4 3 4 D
D D 4 3 4 1 0 1 4 3 4 D D
D 4 3 4 2 4 3 4 2 4 3 4 D
D D D D D D D D D D D D D
```

VBP, VBPC and OUT run on straight Metal2 buses across every unit of a row. Each bit's D and DB tracks run on Metal4 above a VDD plane on Metal3 and reach that bit's units on mirrored Metal5 straps, so that both lines of a bit couple alike to the bias lines.
`signoff run signoff/dac_array.toml` (kind analog) in the clean-clone CI run of commit 93c05fe gives:

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match, 576 devices and 15 ports |
| area | 12848 um2, 71.2 x 180.5 um |
| wiring capacitance (extracted, capacitance only) | 964 fF in all; OUT 47 fF, VBP 474 fF, bit lines 9 to 70 fF |
| bit-line coupling, worst \|C(D_k, X) - C(DB_k, X)\| for X = VBP, VBPC | 0.0016 fF (at most 0.05) |
| dnl on the extracted array, worst of 20 samples at tt, ss_cold, ff_hot (capmeter configuration, same run) | 0.035, 0.040, 0.031 LSB |
| planted fault `dac_out_via_missing` (one bit-3 unit's Via1 to OUT left out) | caught by lvs |

## Sign-off

The project needs the `signoff` command on the machine.
It is the project's sign-off: it runs the benches at the three corners of `signoff/capmeter.limits.toml` (an equal copy of the locked limits), holds each figure to its limit, and plants the faults listed in `signoff/capmeter.toml`.
For the drawn DAC array, `signoff/dac_array.toml` (kind analog, with the locked `signoff/dac_array.limits.toml`) adds DRC, LVS and extraction, and the front end's configuration simulates the extracted array through the cell's layout key.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Running

The tools are ngspice 45, Icarus Verilog built with its libvvp library (for ngspice's d_cosim), Yosys and OpenROAD with the ORFS flow in `$FLOW_HOME`, KLayout, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, `signoff`, and Python 3.11 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | draws the DAC array, then runs the front end at tt for the three MEMS steps; prints t0, t1, t2 and the recovered dC against the true value |
| `make layout` | writes build/gds/dac_array.gds from layout/dac_array.py |
| `make sizing` | builds the gm/ID tables into build/gmid and runs the sizing scripts, which print the sizes in the cells |
| `make crossings` | each block's shortest bench at the four crossings of the corners, outside CI; writes doc/crossings.rst |
| `make frontend-full` | the front end at tt and +50 fF with the sequencer's full warm-up of 1024 cycles, outside CI (about 30 min of CPU) |
| `make model-sweep` | the model's block runs at tt, ss_cold and ff_hot, then the model's dC error and noise over steps of -100 to +100 fF and codes 4 to 31, outside CI; writes build/model/sweep.csv and sweep_table.rst |
| `make mismatch` | 30 fixed-seed mismatch draws of the whole front end at +50 fF, at tt and at ff, 85 C and 1.08 V, outside CI (about 50 min with six runs at once); writes doc/mismatch.rst and build/mismatch/summary.json |
| `make noise-check` | 64 seeded transients of the comparator with its input noise at tt, against the noise estimate's band, outside CI |
| `make seqbench`, `make seqreset` | the sequencer's self-checking testbench and its reset test in Icarus |
| `make seqflow` | the stock ORFS flow on the sequencer, with its slacks at the slow and fast corners |
| `make datasheet` | writes doc/datasheet.rst and doc/figures from build/signoff/capmeter (after `make check`), the sweep of `make model-sweep` and the draws of `make mismatch`; RUN_LABEL, SWEEP_LABEL and MISMATCH_LABEL name the three runs |
| `make test` | pytest on the measurement code, the model, the netlists, the flow's report reader and the crossing table |
| `make check` | pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`.ci/run` installs what it uses and calls `make tables`, `make layout` and `make check`.
`python3 layout/plot_dac_array.py` redraws doc/dac_array.png after `make layout`.

One co-simulated front-end run (three ramps) takes about 170 s of CPU on one thread at tt and 210 s at ff, 85 C and 1.08 V (`make mismatch` on commit 1790f13, 30 runs each), and about 220 s on average among the 45 runs of a CI run with eight at once.
With the product's warm-up of 1024 cycles it took 33 min with the former two-segment units (`make frontend-full`, commit 586b407); the run now stops three cycles after DONE.
The clean-clone `.ci/run` of commit 93c05fe took 28.6 min (1718 s) on 8 cores with nothing else running: 1623 s for the capmeter configuration's rows, 45 s for its faults and about 50 s for the rest, against the 30 minutes that CI aims at and 80 min for commit 4334b35; the clean-clone CI run of commit b94a38d gave the same figures, row for row, in 28.9 min (1731 s).
The clean-clone CI run of commit 1dd2a25, whose benches and cells are b94a38d's but for one comment, gave the same figures in 50.1 min (3008 s, 379 min of user CPU) on 8 cores with nothing else running: 2846 s for the rows and 70 s for the faults, so the rows took 1.75 times as long as in the run of 93c05fe.
The front end's 45 runs (nominal, mismatch and the low-supply crossing) take 9937 s of the 12865 s that the rows' runs took one after another (each run's own time, one thread each); doc/design_notes.rst ("CI time with the nine-segment array") gives what brought the time down and what was tried and dropped.
`make crossings` took 12.6 min with three runs at once beside `make mismatch`, 37 min of CPU (commit 1790f13).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell |
| benches/ | ngspice decks, one a bench; benches/cosim holds the sequencer's wrapper for the frontend bench, benches/model the model's block decks, and outside_ci.toml the runs kept out of CI |
| capmeter/ | measurement code: dC recovery, the benches' post-processing, the model and its command bench |
| sizing/ | gm/ID tables from ngspice sweeps, and the sizing scripts |
| layout/ | the gdstk script of the DAC array, and the script of its picture |
| signoff/ | the sign-off configurations, the locked limits' copies, and the pending list |
| crossings/ | the crossing runs' corners, script and table generator (outside CI) |
| tests/ | pytest cases; tests/cases holds input records, tests/faults the planted faults |
| rtl/ | the sequencer (SystemVerilog) and, in rtl/bench, its testbenches |
| flow/ | the stock-flow script of the sequencer, its settings and constraints |
| doc/ | the datasheet and its generator, the model and sequencer notes, the design review table, the design notes, the crossing table and the layout picture |
