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

| Cell | File | Contents |
|---|---|---|
| bias | cells/bias.spice | wide-swing PMOS cascode mirror set by R_ext at REF (2 uA at tt with 338 kOhm); 12 pF MOS capacitor and 280 kOhm rhigh filter on VBP, referred to VDD; VBPC from a diode fed by an uncascoded copy of REF; VBPCMP diode for the comparator |
| dac_array | cells/dac_array.spice | 31 unit cells, each its own instance, and two edge dummies; unit: two 0.6 x 10 um PMOS sources in series, 0.6 x 1 um cascode, 1 x 0.2 um steering pair; 50 nA at tt |
| dac_drive | cells/dac_drive.spice | NAND3 and inverter per bit, with a pass gate for DB, make-before-break |
| switches | cells/switches.spice | transmission gates (3.3 um NMOS, 5.7 um PMOS for charge cancellation), far-side resets, local gates, Cref 18.2 x 18.2 um cap_cmim |
| comparator | cells/comparator.spice | PMOS pair 26/0.3 um, NMOS mirror, 20 uA tail; NMOS common-source second stage on 6 uA; four inverters to STOP (1 pF pin) and STOPI |
| capmeter | cells/capmeter.spice | the top cell with estimated wire loads |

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

All figures come from `signoff run signoff/capmeter.toml` on the schematic with estimated wire loads.
No block is drawn yet, so no figure is from an extracted layout, and no model exists yet.
The noise figure is an estimate from .noise (ngspice has no periodic noise analysis).
The mismatch rows run 20 fixed-seed samples at tt; `make dac-corners` runs them at ss_cold too (worst DNL 0.129, INL 0.078 LSB, schematic), outside CI.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| dC error, -50 / 0 / +50 fF | within 4 fF | +0.057 / +0.014 / -0.031 | +0.099 / +0.050 / +0.012 | -0.006 / -0.046 / -0.099 | frontend | schematic |
| supply current, code 20 | at most 45 uA | 29.8 | | | frontend | schematic |
| capacitance noise per ramp | at most 1.5 fF rms | 1.31 | 1.20 | 1.42 | noise | schematic, estimate |
| bias start-up settling | at most 50 us | 20.7 | 30.3 | 13.4 | startup | schematic |
| DAC DNL, worst of 20 samples | within 0.5 LSB | 0.106 | | | dac | schematic |
| DAC INL, worst of 20 samples | within 0.75 LSB | 0.066 | | | dac | schematic |
| comparator delay change, 0.6 against 1.0 V/us | within 3 ns | 1.23 | 1.25 | 1.26 | cmpdelay | schematic |
| stretch: dC error | within 1.5 fF | met | met | met | frontend | schematic |
| stretch: noise at tt | at most 0.7 fF rms | 1.31 (missed) | | | noise | schematic, estimate |

Rows of our own, from the design review's budgets:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| far net REFTOP less Cref, against DUMTOP | within 0.3 fF | -0.0005 | | -0.039 | frontend |
| far net CX less Cx, against DUMTOP | within 0.3 fF | -0.0004 | | -0.045 | frontend |
| far-net mismatch inside switches | at most 0.3 fF | 0.0004 | 0.0009 | 0.0008 | switches |
| select and reset on-resistance | at most 2 kOhm | 369 | 768 | 281 | switches |
| comparator decision time at 0.67 V/us | at most 10 ns | 8.8 | 8.2 | 9.0 | cmpdelay |
| comparator tail VSD less VDsat | at least 50 mV | 384 | 203 | 576 | cmpdelay |
| DAC source margin at the steering node | at least 50 mV | 205 | 127 | 285 | dac |
| DAC cascode margin at the steering node | at least 50 mV | 243 | 198 | 277 | dac |

At tt the ramps take t0 = 405 ns, t1 = 556 ns and t2 = 571 ns at +50 fF, and the recovered dC is 50.20 fF against 50.23 fF (frontend, schematic).
The noise terms at ff_hot, the worst corner, are 0.31 fF reset kT/C, 0.84 fF DAC current, 0.25 fF bias filter and 1.07 fF comparator.

Open items, and every part of the specification not yet built, are listed in `signoff/pending`, which `make check` prints.
The DAC array is not drawn yet, so the dC error, DNL and INL rows, which the specification judges on the extracted array, are met on the schematic only.

## Sign-off

The project needs the `signoff` command on the machine.
It is the project's sign-off: it runs the benches at the three corners of `signoff/capmeter.limits.toml` (an equal copy of the locked limits), holds each figure to its limit, and plants the faults listed in `signoff/capmeter.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Running

The tools are ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, `signoff`, and Python 3.11 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | the front end at tt for the three MEMS steps; prints t0, t1, t2 and the recovered dC against the true value |
| `make dac-corners` | the dac bench's 20 mismatch samples at ss_cold and ff_hot |
| `make sizing` | builds the gm/ID tables into build/gmid and runs the sizing scripts, which print the sizes in the cells |
| `make test` | pytest on the measurement code and the netlists |
| `make check` | pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`.ci/run` installs what it uses and calls `make sizing` and `make check`.

One front-end run (three ramps and the phase capacitances) takes 69 s of CPU on one thread at tt, and `make` runs the three steps side by side in 68 s.
A whole `signoff run signoff/capmeter.toml` took 2 min 43 s on 8 cores (18.5 min of CPU), the planted fault included.
The whole of `.ci/run` on a clean clone (packages, sizing, pytest and sign-off) took 3 min 11 s on 8 cores, 21.7 min of CPU.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell |
| benches/ | ngspice decks, one a bench |
| capmeter/ | measurement code: dC recovery, the benches' post-processing |
| sizing/ | gm/ID tables from ngspice sweeps, and the sizing scripts |
| signoff/ | the sign-off configuration, the locked limits' copy, and the pending list |
| tests/ | pytest cases; tests/cases holds input records, tests/faults the planted faults |
| doc/ | the design review table and the design notes |
