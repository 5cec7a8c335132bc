.subckt bias VDD VSS REF VBP VBPC VBPCMP

* REFERENCE BRANCH
* The main device is 27 DAC unit sources side by side, nine segments in series as in the
* unit, so each unit carries I_REF/27 (1.34 uA at tt with R_ext = 338 kOhm).
XM1 main1 REF VDD VDD sg13_lv_pmos w=16.2u l=10u ng=27   ; 27 unit widths, first segment
XM2 main2 REF main1 VDD sg13_lv_pmos w=16.2u l=10u ng=27
XM3 main3 REF main2 VDD sg13_lv_pmos w=16.2u l=10u ng=27
XM4 main4 REF main3 VDD sg13_lv_pmos w=16.2u l=10u ng=27
XM5 main5 REF main4 VDD sg13_lv_pmos w=16.2u l=10u ng=27
XM6 main6 REF main5 VDD sg13_lv_pmos w=16.2u l=10u ng=27
XM7 main7 REF main6 VDD sg13_lv_pmos w=16.2u l=10u ng=27
XM8 main8 REF main7 VDD sg13_lv_pmos w=16.2u l=10u ng=27
XM9 main9 REF main8 VDD sg13_lv_pmos w=16.2u l=10u ng=27 ; drain end
XMC REF VBPC main9 VDD sg13_lv_pmos w=16.2u l=1u ng=27   ; 27 unit cascodes, same VSD as in the array

* VBP FILTER
* The capacitor sits between VBP and VDD, so VBP follows VDD at power-up and the units start off.
* The 31 units' gates add about 14 pF to it. The capacitor is kept small so that VBP falls in
* time at ss_cold, and its gate leakage across XRF lowers every unit's current by a fraction
* of a percent against the reference. All three ramps share it. The resistor is drawn
* straight, because with four bends the kit's rhigh leaves an inner node singular at the
* first Newton step.
XRF REF VBP VSS rhigh w=0.5u l=42.5u b=0                 ; straight, 140 kOhm at tt, 205 kOhm at ss_cold
XCF VDD VBP VDD VDD sg13_lv_pmos w=50u l=10u ng=5         ; 6 pF, tau about 3 us with the array

* UNCASCODED COPY
* It has no cascode, so its current flows as soon as REF falls and VBPC has no zero-current state.
XK1 copy1 REF VDD VDD sg13_lv_pmos w=6u l=10u ng=10      ; 10 unit widths, 0.5 uA
XK2 copy2 REF copy1 VDD sg13_lv_pmos w=6u l=10u ng=10
XK3 copy3 REF copy2 VDD sg13_lv_pmos w=6u l=10u ng=10
XK4 copy4 REF copy3 VDD sg13_lv_pmos w=6u l=10u ng=10
XK5 copy5 REF copy4 VDD sg13_lv_pmos w=6u l=10u ng=10
XK6 copy6 REF copy5 VDD sg13_lv_pmos w=6u l=10u ng=10
XK7 copy7 REF copy6 VDD sg13_lv_pmos w=6u l=10u ng=10
XK8 copy8 REF copy7 VDD sg13_lv_pmos w=6u l=10u ng=10
XK9 sink REF copy8 VDD sg13_lv_pmos w=6u l=10u ng=10     ; drain end
XN1 sink sink VSS VSS sg13_lv_nmos w=1u l=5u             ; mirror input, long for low DIBL

* CASCODE BIAS
XN2 VBPC sink VSS VSS sg13_lv_nmos w=0.5u l=5u           ; half of XN1, 0.25 uA
XPC1 diode1 VBPC VDD VDD sg13_lv_pmos w=0.5u l=10u       ; 40 um diode, VSG about 0.9 V at tt
XPC2 diode2 VBPC diode1 VDD sg13_lv_pmos w=0.5u l=10u
XPC3 diode3 VBPC diode2 VDD sg13_lv_pmos w=0.5u l=10u
XPC4 VBPC VBPC diode3 VDD sg13_lv_pmos w=0.5u l=10u      ; sets the source margin at ss_cold

* COMPARATOR BIAS
XN3 VBPCMP sink VSS VSS sg13_lv_nmos w=3.51u l=5u ng=4   ; trimmed to 2.0 uA at tt against its higher VDS
XPB VBPCMP VBPCMP VDD VDD sg13_lv_pmos w=10u l=1u         ; reference diode of the comparator's tail and load

.ends bias
