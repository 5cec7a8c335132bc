.subckt bias VDD VSS REF VBP VBPC VBPCMP

* REFERENCE BRANCH
* The main device is 40 DAC unit sources side by side, so each unit carries I_REF/40.
XM1 main1 REF VDD VDD sg13_lv_pmos w=24u l=10u ng=40     ; 40 unit widths, upper segment
XM2 main2 REF main1 VDD sg13_lv_pmos w=24u l=10u ng=40   ; 40 unit widths, lower segment
XM3 REF VBPC main2 VDD sg13_lv_pmos w=24u l=1u ng=40     ; 40 unit cascodes, same VSD as in the array

* VBP FILTER
* The capacitor sits between VBP and VDD, so VBP follows VDD at power-up and the units start off.
* Its gate leakage (2.5 nA at tt, 7.5 nA at ff_hot) drops about 0.7 mV across XRF, which
* lowers every unit's current by about 0.7% against the reference. All three ramps share it.
XRF REF VBP VSS rhigh w=0.5u l=8u b=9                     ; 280 kOhm at tt, 410 kOhm at ss_cold
XCF VDD VBP VDD VDD sg13_lv_pmos w=110u l=10u ng=11       ; 12 pF at every corner, tau about 4 us

* UNCASCODED COPY
* It has no cascode, so its current flows as soon as REF falls and VBPC has no zero-current state.
XK1 copy1 REF VDD VDD sg13_lv_pmos w=6u l=10u ng=10      ; 10 unit widths, 0.5 uA
XK2 sink REF copy1 VDD sg13_lv_pmos w=6u l=10u ng=10     ; lower segment
XN1 sink sink VSS VSS sg13_lv_nmos w=1u l=5u             ; mirror input, long for low DIBL

* CASCODE BIAS
XN2 VBPC sink VSS VSS sg13_lv_nmos w=0.5u l=5u           ; half of XN1, 0.25 uA
XPC1 diode VBPC VDD VDD sg13_lv_pmos w=0.46u l=10u        ; 20 um diode, VSG about 0.83 V at tt
XPC2 VBPC VBPC diode VDD sg13_lv_pmos w=0.46u l=10u       ; source margin 0.2 V at tt, 0.13 V at ss_cold

* COMPARATOR BIAS
XN3 VBPCMP sink VSS VSS sg13_lv_nmos w=3.51u l=5u ng=4   ; trimmed to 2.0 uA at tt against its higher VDS
XPB VBPCMP VBPCMP VDD VDD sg13_lv_pmos w=10u l=1u         ; reference diode of the comparator's tail and load

.ends bias
