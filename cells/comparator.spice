.subckt comparator VDD VSS INP INN VBPCMP STOP STOPI

* INPUT STAGE
xtail tail VBPCMP VDD VDD sg13_lv_pmos w=140u l=1u ng=14       ; 14 x VBPCMP diode, 28 uA at tt for the pair's noise
xinp out1 INP tail tail sg13_lv_pmos w=34u l=0.3u ng=4         ; gm/ID 22 at 14 uA, about 300 uS
xinn mirror INN tail tail sg13_lv_pmos w=34u l=0.3u ng=4       ; matches xinp
xmirror mirror mirror VSS VSS sg13_lv_nmos w=2.08u l=1u       ; gm/ID 9, L = 1 um for low flicker
xmirout out1 mirror VSS VSS sg13_lv_nmos w=2.08u l=1u         ; matches xmirror

* DECISION-TIME CAPACITOR
* The gate is on out1 and the channel on VDD. Its width sets t_r to 9.3 ns at ss_cold,
* so the extracted out1 wiring must come off it.
xcint VDD out1 VDD VDD sg13_lv_pmos w=0.8u l=2u               ; about 20 fF inverted

* GAIN STAGE
xgain out2 out1 VSS VSS sg13_lv_nmos w=0.89u l=1u             ; mirror density and length at 6 uA, so no systematic offset
xload out2 VBPCMP VDD VDD sg13_lv_pmos w=30u l=1u ng=6        ; 3 x VBPCMP diode, 6 uA, sets the rising slew

* OUTPUT INVERTERS
* STOPI is taken after the second stage, so the logic load stays off the STOP path.
xn1 first out2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u            ; unit size, light load on out2
xp1 first out2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn2 STOPI first VSS VSS sg13_lv_nmos w=0.81u l=0.13u          ; taper 2.7
xp2 STOPI first VDD VDD sg13_lv_pmos w=1.62u l=0.13u
xn3 third STOPI VSS VSS sg13_lv_nmos w=2.22u l=0.13u          ; taper 2.7
xp3 third STOPI VDD VDD sg13_lv_pmos w=4.44u l=0.13u
xn4 STOP third VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2         ; 0.3 ns into the 1 pF pin
xp4 STOP third VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4

.ends comparator
