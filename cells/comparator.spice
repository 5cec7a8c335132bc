.subckt comparator VDD VSS INP INN VBPCMP STOP STOPI

* INPUT STAGE
xtail tail VBPCMP VDD VDD sg13_lv_pmos w=100u l=1u ng=10       ; 10 x VBPCMP diode, 20 uA at low Vov
xinp out1 INP tail tail sg13_lv_pmos w=26u l=0.3u ng=4         ; gm/ID 24, 168 uS, 17.4 nV/rtHz thermal with the mirror
xinn mirror INN tail tail sg13_lv_pmos w=26u l=0.3u ng=4       ; matches xinp
xmirror mirror mirror VSS VSS sg13_lv_nmos w=0.73u l=0.5u     ; gm/ID 10 keeps its noise below the pair's
xmirout out1 mirror VSS VSS sg13_lv_nmos w=0.73u l=0.5u       ; matches xmirror

* Decision time is set near 9 ns by this load, so the noise band 1/(1.5 t_r) stays near 75 MHz.
xcint out1 VDD VDD VDD sg13_lv_pmos w=40u l=2u                ; inversion-mode MOS capacitor, about 0.67 pF

* GAIN STAGE
xgain out2 out1 VSS VSS sg13_lv_nmos w=0.44u l=0.5u           ; mirror density at 6 uA, so no systematic offset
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
