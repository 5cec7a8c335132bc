.subckt comparator VDD VSS INP INN VBPCMP STOP STOPI

* FIRST STAGE
* One pole at tau, set by the diode loads and xcx, so a ramp leaves it delayed by tau
* whatever its slope. The loads' conductance follows the tail current over the corners.
xtail tail VBPCMP VDD VDD sg13_lv_pmos w=50u l=1u ng=5        ; 5 x VBPCMP diode, 10 uA at tt
xinp out1b INP tail tail sg13_lv_pmos w=34u l=0.5u ng=4       ; gm/ID 25 at 5 uA for A = 2, well on the sources
xinn out1 INN tail tail sg13_lv_pmos w=34u l=0.5u ng=4        ; matches xinp
xload out1 out1 VSS VSS sg13_lv_nmos w=2.2u l=2u              ; gm/ID 10, low enough an out1 to keep the pair saturated at ff_hot
xloadb out1b out1b VSS VSS sg13_lv_nmos w=2.2u l=2u           ; matches xload
xcx out1 out1b cap_cmim w=17u l=17u                            ; tau 16 ns at tt, 18 ns at ss_cold, within the 78 mV range

* BLEED
* A fully switched pair starves one load, whose pole then slows the exit from saturation
* and stretches the delay at fast ramps (3 to 4 ns at ss_cold without it).
xbleed out1 VBPCMP VDD VDD sg13_lv_pmos w=2.5u l=1u           ; quarter VBPCMP unit, 0.5 uA
xbleedb out1b VBPCMP VDD VDD sg13_lv_pmos w=2.5u l=1u         ; matches xbleed

* DECISION STAGE
* Copies of the two load currents meet at out2, which integrates their difference.
* With a first-stage gain near 2 the copies' noise is not divided away, so they
* run at 0.6 of the load current. Wider copies alone shorten out2's time constant and
* widen its noise band, which xc2 narrows again.
xdown out2 out1b VSS VSS sg13_lv_nmos w=1.32u l=2u            ; 0.6 x xloadb
xup mid out1 VSS VSS sg13_lv_nmos w=1.32u l=2u                ; 0.6 x xload
xmirror mid mid VDD VDD sg13_lv_pmos w=1.8u l=2u              ; VSG near VDD/2, so mid sits where out2 decides
xmirout out2 mid VDD VDD sg13_lv_pmos w=1.8u l=2u             ; matches xmirror
xc2 out2 VSS cap_cmim w=2.5u l=2.5u                            ; about 10 fF, delay change 2.0 ns at ss_cold

* OUTPUT INVERTERS
* STOPI is taken after the second inverter, so the logic load stays off the STOP path.
xn1 first out2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u            ; unit size, light load on out2
xp1 first out2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn2 STOPI first VSS VSS sg13_lv_nmos w=0.81u l=0.13u          ; taper 2.7
xp2 STOPI first VDD VDD sg13_lv_pmos w=1.62u l=0.13u
xn3 third STOPI VSS VSS sg13_lv_nmos w=2.22u l=0.13u          ; taper 2.7
xp3 third STOPI VDD VDD sg13_lv_pmos w=4.44u l=0.13u
xn4 STOP third VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2         ; 0.3 ns into the 1 pF pin
xp4 STOP third VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4

.ends comparator
