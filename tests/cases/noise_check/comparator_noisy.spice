.subckt comparator_noisy VDD VSS INP INN VBPCMP STOP STOPI
xload out1 out1 VSS VSS sg13_lv_nmos w=2.2u l=2u
xloadb out1b out1b VSS VSS sg13_lv_nmos w=2.2u l=2u
xdown out2 xdown_gate VSS VSS sg13_lv_nmos w=0.66u l=2u            ; copy of xloadb
vdecision xdown_gate out1b dc 0 trrandom(2 {tnoise} {tnoise/3} {sigma_decision} 0)
xup mid out1 VSS VSS sg13_lv_nmos w=0.66u l=2u
xmirror mid mid VDD VDD sg13_lv_pmos w=0.9u l=2u
xmirout out2 mid VDD VDD sg13_lv_pmos w=0.9u l=2u
xn1 STOP out2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends comparator_noisy
