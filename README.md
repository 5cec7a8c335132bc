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

`switches` holds the reset gate from RAMP to VSS, Cref (one cap_cmim) on REFTOP, and three identical select paths from RAMP to REFTOP, CX and DUMTOP, each with a far-side reset to VSS while deselected.
DUMTOP has no capacitor and is selected whenever SELR and SELX are both low.
`dac_drive` gives D_k = CODE_k and START and not STOPI, so the DAC current is dumped in hardware as soon as the comparator trips.
The stop is latched until START falls, because at ff, 1.08 V and 85 C leakage can pull RAMP back through the threshold while START is still high.

| Cell | File | Contents |
|---|---|---|
| bias | cells/bias.spice | wide-swing PMOS cascode mirror set by R_ext at REF (2 uA at tt with 338 kOhm); 12 pF MOS capacitor and 280 kOhm rhigh filter on VBP, referred to VDD; VBPC from a diode fed by an uncascoded copy of REF; VBPCMP diode for the comparator |
| dac_array | cells/dac_array.spice, layout/dac_array.py | 31 unit cells, each its own instance, in a ring of 32 dummy units with 2 more beside the centre unit; unit: two 0.6 x 10 um PMOS sources in series, 0.6 x 1 um cascode, 1 x 0.2 um steering pair; 50 nA at tt; drawn and extracted |
| dac_drive | cells/dac_drive.spice | NAND3 and inverter per bit, with a pass gate for DB, make-before-break into the drawn bit lines; a stop latch holds every bit dumped from the first STOP until START falls |
| switches | cells/switches.spice | transmission gates (3.3 um NMOS, 5.7 um PMOS for charge cancellation), far-side resets, local gates, Cref 18.2 x 18.2 um cap_cmim |
| comparator | cells/comparator.spice | PMOS pair 34/0.3 um, L = 1 um NMOS mirror, 28 uA tail; NMOS common-source second stage on 6 uA; four inverters to STOP (1 pF pin) and STOPI |
| capmeter | cells/capmeter.spice | the top cell with estimated wire loads between the blocks |

## Ports of capmeter

| Port | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; one supply for analog and drivers |
| REF | analog | external resistor to VSS; 338 kOhm sets I_REF = 2 uA at tt |
| VREF | analog in | comparator threshold, 0.3 V |
| RAMP | analog | ramp node; Cp (pad and wiring) is placed here |
| CX | analog | MEMS electrode; the comb capacitor's other plate is at VSS |
| REFTOP | analog | top plate of Cref; dummy routing matched to the MEMS routing on CX is placed here |
| DUMTOP | analog | far end of the dummy select path; matched dummy routing is placed here too |
| CODE[4:0] | digital in | DAC code, static during a measurement; code 20 gives 1.0 uA |
| RST | digital in | high: RAMP is held at VSS |
| SELR, SELX | digital in | select Cref or CX; never both; change only while RST is high |
| START | digital in | high: the DAC current flows into RAMP |
| STOP | digital out | high while V(RAMP) > V(VREF); low at every START |

The pad and routing that reach the MEMS electrode lie beyond the select switch, so they load CX in phase 2 only and would read as dC.
For that reason REFTOP and DUMTOP are brought out beside CX and must carry dummy routing matched to the MEMS routing.
Without it, 100 fF of MEMS routing reads as +99.9 fF of dC error at tt (frontend bench with the dummy routing removed, schematic).

## Results

Every figure below comes from `signoff run signoff/capmeter.toml` in the clean-clone CI run of commit 44fdd00.
The DAC array is simulated as extracted from its layout in every bench that holds it (frontend, noise, startup, biasstep, dac, switches); the other blocks are schematics with estimated wire loads between them.
The noise figure is an estimate from .noise (ngspice has no periodic noise analysis).
The dnl and inl rows run 20 fixed-seed mismatch samples at each corner, and the front end's mismatch row 5 samples at each corner and step.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| dC error, -50 / 0 / +50 fF | within 4 fF | +0.304 / +0.255 / +0.200 | +0.478 / +0.432 / +0.376 | +0.162 / +0.108 / +0.041 | frontend | extracted array |
| supply current, code 20 | at most 45 uA | 38.1 | | | frontend | extracted array |
| capacitance noise per ramp | at most 1.5 fF rms | 1.24 | 1.17 | 1.32 | noise | extracted array, estimate |
| bias start-up settling | at most 50 us | 20.9 | 30.5 | 13.6 | startup | extracted array |
| DAC DNL, worst of 20 samples | within 0.5 LSB | 0.082 | 0.098 | 0.072 | dac | extracted array |
| DAC INL, worst of 20 samples | within 0.75 LSB | 0.046 | 0.056 | 0.040 | dac | extracted array |
| comparator delay change, 0.6 against 1.0 V/us | within 3 ns | 1.14 | 1.26 | 1.06 | cmpdelay | schematic |
| stretch: dC error | within 1.5 fF | met | met | met | frontend | extracted array |
| stretch: noise at tt | at most 0.7 fF rms | 1.24 (missed) | | | noise | extracted array, estimate |

Rows of our own, from the design reviews' budgets and from the crossing runs:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| dC error under mismatch, worst of 5 samples at -50 and +50 fF | within 4 fF | +0.340 | +0.541 | +1.129 | frontend |
| dC error at ff, 85 C and 1.08 V, +50 fF | within 4 fF | | | +0.096 | frontend |
| far net REFTOP less Cref, against DUMTOP | within 0.3 fF | -0.004 | -0.005 | -0.033 | farnets |
| far net CX less Cx, against DUMTOP | within 0.3 fF | -0.004 | -0.006 | -0.038 | farnets |
| Cref from the circuit's capacitor less a copy's AC value | within 0.05 fF | 0.0000 | -0.0004 | 0.0000 | farnets |
| far-net mismatch inside switches | at most 0.3 fF | 0.0004 | 0.0009 | 0.0008 | switches |
| select and reset on-resistance | at most 2 kOhm | 369 | 768 | 281 | switches |
| drive overlap at START (make before break) | at least 0 ps | 126 | 205 | 86 | switches |
| drive overlap at STOP (make before break) | at least 0 ps | 50 | 108 | 25 | switches |
| D lines after STOPI falls back, START high | at most 100 mV | 0.00003 | | 0.0009 | switches |
| comparator decision time at 0.67 V/us | at most 10 ns | 8.50 | 9.31 | 7.48 | cmpdelay |
| comparator tail VSD less VDsat | at least 50 mV | 381 | 218 | 553 | cmpdelay |
| DAC source margin at the steering node | at least 50 mV | 205 | 127 | 285 | dac |
| DAC cascode margin at the steering node | at least 50 mV | 243 | 198 | 277 | dac |
| array current at code 20 after start-up | 650 to 1500 nA | 1001 | 769 | 1244 | startup |
| bias loop overshoot after a 2% step at REF, REF and cascode node | at most 5% | 0 / 0 | 0 / 0 | 0 / 0 | biasstep |

At tt the ramps take t0 = 411 ns, t1 = 562 ns and t2 = 577 ns at +50 fF (frontend, extracted array).
The noise terms at ff_hot, the worst corner, are 0.31 fF reset kT/C, 0.85 fF DAC current, 0.26 fF bias filter and 0.92 fF comparator, which leaves 0.19 fF against the limit and 0.04 fF under the 1.35 fF target of the plan.
At tt and ss_cold the totals are 1.24 and 1.17 fF.

Under mismatch the dC error spreads with a sigma of 0.07 fF at tt, 0.08 fF at ss_cold and 0.52 fF at ff_hot (5 samples at each of -50 and +50 fF).
At ff_hot one sample gives +1.13 and +0.94 fF at the two steps, an offset common to both.
We attribute the spread at ff_hot to the off-state leakage of the deselected select gates, which is 3.1 nA for one 3.3 um NMOS with 0.3 V across it at ff and 85 C and differs from path to path under mismatch; a 0.55 nA difference between the paths moves dC by about 1 fF.
That attribution rests on this estimate and has not been confirmed by a run.

The results above were taken with the phases driven by PWL sources through kit buffers.
The frontend bench now takes them from the sequencer's RTL through d_cosim (Icarus), and the figures below come from `signoff sim signoff/capmeter.toml frontend --corner CORNER --at cx_step=STEP --samples 0` on the working tree, not from a CI run (the PWL column from the same command on the previous PWL deck).
CLK (10 MHz) reaches the sequencer through a kit buffer, its outputs reach the phase pins through bridges with 2 ns edges, 1 kOhm and kit buffers, and STOP is fed back from the pin.
A tester model in the bench's wrapper (benches/cosim/frontend_cosim.sv) raises GO for one cycle after READY.
The warm-up is set to 4 cycles in place of the product's 1024, and the run starts from its operating point with the bias settled, since the start-up row covers the settling after power-up.
Every run compiles the RTL with iverilog in its own run folder.

| Figure, +50 fF | PWL phases, tt | sequencer, tt | sequencer, ss_cold |
|---|---|---|---|
| t0, t1, t2 | 412.9, 563.0, 578.1 ns | 412.9, 563.0, 578.2 ns | 537.5, 752.0, 752.4 ns |
| dC error | +0.200 fF | +0.320 fF | +0.496 fF |
| supply current | 38.1 uA | 41.3 uA | 29.5 uA |
| CPU time of one run | 99 s | 103 s | 301 s (at -50 fF) |

At tt the dC error is +0.463, +0.391 and +0.320 fF at -50, 0 and +50 fF, 0.12 to 0.16 fF above the PWL figures. At ss_cold it is +0.609 and +0.496 fF at -50 and +50 fF, and one run at ff_hot and +50 fF gives +0.198 fF, again 0.12 to 0.16 fF above the CI figures.
The sequencer sets the phases closer together than the PWL sources did (1.3 to 1.6 us from START to START, against 2.6 us, because START now falls 2 to 3 cycles after STOP).
The PWL bench run once with its START window cut from 2 to 0.7 us, so that its phases are 1.3 us apart, gives +0.351 fF and 41.7 uA at tt and +50 fF, so both changes follow the shorter phases and not the co-simulation.
The supply current is averaged from the first START rise to DONE, which is one measurement as the sequencer runs it, where the PWL bench averaged to the end of its third 2.6 us phase.
With START held for 2 us a phase, STOP was high for about 60% of that window, against 20% now, and solving the two runs for the two states gives about 8 uA more supply current while STOP is low (an estimate, not measured on its own).

The full-length run with the product's warm-up of 1024 cycles (`make frontend-full`, tt, +50 fF) starts the first ramp at 103.05 us and took 29 minutes of CPU, against 103 s for a run with 4 cycles.
Its crossing times and supply current (41.3 uA) agree with the 4-cycle run's.
ngspice prints an edge at 100 us to 0.1 ns only, so its dC error of +0.38 fF is uncertain by about 0.3 fF.

Open items, and every part of the specification not yet built, are listed in `signoff/pending`, which `make check` prints.

## DAC array layout

![DAC array](doc/dac_array.png)

The array is drawn by `layout/dac_array.py` (gdstk, devices drawn on the kit's layers) into build/gds/dac_array.gds, which is never committed; `layout/plot_dac_array.py` draws the picture above.
Each unit is two strips, 4.2 x 14.6 um: one 10 um source segment in each strip, joined at the top, with the cascode and the steering pair below.
The units sit on a 13 x 5 grid, a 3 x 11 core inside a complete ring of dummy units whose gates are tied to VDD.
Each bit's units are placed common-centroid about the array's centre, with bit 0 at the centre:

```
D D D D D D D D D D D D D
D 4 3 4 2 4 3 4 2 4 3 4 D
D D 4 3 4 1 0 1 4 3 4 D D
D 4 3 4 2 4 3 4 2 4 3 4 D
D D D D D D D D D D D D D
```

VBP and VBPC run on straight Metal2 buses across every unit of a row, OUT on Metal3 beside the steering pairs, and each bit's D and DB tracks on Metal3 drop a via only at that bit's units.
`signoff run signoff/dac_array.toml` (kind analog) in the same CI run gives:

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match, 325 devices and 15 ports |
| area | 4997 um2, 66.2 x 75.5 um |
| wiring capacitance (extracted, capacitance only) | 328 fF in all; OUT 22 fF, VBP 135 fF, bit lines 5 to 29 fF |
| dnl on the extracted array, nominal devices | 0.0002 LSB |
| planted fault `dac_out_via_missing` (one bit-3 unit's Via1 to OUT left out) | caught by lvs |

## Sign-off

The project needs the `signoff` command on the machine.
It is the project's sign-off: it runs the benches at the three corners of `signoff/capmeter.limits.toml` (an equal copy of the locked limits), holds each figure to its limit, and plants the faults listed in `signoff/capmeter.toml`.
For the drawn DAC array, `signoff/dac_array.toml` (kind analog, with the locked `signoff/dac_array.limits.toml`) adds DRC, LVS and extraction, and the front end's configuration simulates the extracted array through the cell's layout key.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Running

The tools are ngspice 45, Icarus Verilog built with its libvvp library (for ngspice's d_cosim), the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, `signoff`, and Python 3.11 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | draws the DAC array, then runs the front end at tt for the three MEMS steps; prints t0, t1, t2 and the recovered dC against the true value |
| `make layout` | writes build/gds/dac_array.gds from layout/dac_array.py |
| `make sizing` | builds the gm/ID tables into build/gmid and runs the sizing scripts, which print the sizes in the cells |
| `make crossings` | each block's shortest bench at the four crossings of the corners, outside CI; writes doc/crossings.rst |
| `make frontend-full` | the front end at tt and +50 fF with the sequencer's full warm-up of 1024 cycles, outside CI (about 30 min of CPU) |
| `make model-sweep` | the model's block runs at tt, ss_cold and ff_hot, then the model's dC error and noise over steps of -100 to +100 fF and codes 4 to 31, outside CI; writes build/model/sweep.csv and sweep_table.rst |
| `make noise-check` | 64 seeded transients of the comparator with its input noise at tt, against the noise estimate's band, outside CI |
| `make test` | pytest on the measurement code, the netlists and the crossing table |
| `make check` | pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`.ci/run` installs what it uses and calls `make tables`, `make layout` and `make check`.
`python3 layout/plot_dac_array.py` redraws doc/dac_array.png after `make layout`.

One front-end run (three ramps) takes about 100 s of CPU on one thread at tt, ff_hot and ss_cold at 85 C, and 306 s at ss, 1.08 V and -40 C with bcs passives (crossing runs).
The whole of `.ci/run` on a clean clone (packages, tables, layout, pytest and both sign-off runs, the three planted faults included) took 19 min 8 s and 21 min 52 s on 8 cores in two runs (commits 44fdd00 and 8361fb2, equal figures), 148 and 168 min of CPU.
Most of it is the front end's 40 runs (nominal and mismatch) and the dac bench's 63.
`make crossings` took 9 min 46 s with seven runs at once, 25 min of CPU.
With the sequencer co-simulated, a front-end run took 103 s of CPU at tt, 113 s at ff_hot and 301 s at ss_cold (the whole `signoff sim` command), so the CI figures above should hold, though CI has not been rerun.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell |
| benches/ | ngspice decks, one a bench; benches/cosim holds the sequencer's wrapper for the frontend bench |
| capmeter/ | measurement code: dC recovery, the benches' post-processing |
| sizing/ | gm/ID tables from ngspice sweeps, and the sizing scripts |
| layout/ | the gdstk script of the DAC array, and the script of its picture |
| signoff/ | the sign-off configurations, the locked limits' copies, and the pending list |
| crossings/ | the crossing runs' corners, script and table generator (outside CI) |
| tests/ | pytest cases; tests/cases holds input records, tests/faults the planted faults |
| doc/ | the design review table, the design notes, the model note, the crossing table and the layout picture |
