.subckt dac_drive VDD VSS CODE4 CODE3 CODE2 CODE1 CODE0 START STOPI D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0

* STOP LATCH
* STOPI sets it and START low clears it, so the array stays dumped for the rest of the phase
* even when leakage lets RAMP sag back through the threshold (ff, 1.08 V, 85 C).
xsbn startb START VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; clears the latch while START is low
xsbp startb START VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn enable STOPI VSS VSS sg13_lv_nmos w=1u l=0.13u           ; the stop edge, drives five NAND inputs
xenh enable held VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; holds enable low once set
xenp1 enable_mid STOPI VDD VDD sg13_lv_pmos w=2u l=0.13u      ; rises only during reset, no hurry
xenp2 enable held enable_mid VDD sg13_lv_pmos w=2u l=0.13u
xhdn1 held startb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xhdn2 held enable VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xhdp1 held_mid startb VDD VDD sg13_lv_pmos w=1u l=0.13u
xhdp2 held enable held_mid VDD sg13_lv_pmos w=1u l=0.13u

* BITS
* D comes through an inverter and DB through an always-on pass gate of about the same delay.
* Both fall faster than they rise, so the steering pair overlaps on (make before break) at both edges.

* bit 4
xn41 nand4 CODE4 m4a VSS sg13_lv_nmos w=1.2u l=0.13u          ; three in series, for a fast fall into DB
xn42 m4a START m4b VSS sg13_lv_nmos w=1.2u l=0.13u          ; as above
xn43 m4b enable VSS VSS sg13_lv_nmos w=1.2u l=0.13u          ; as above
xp41 nand4 CODE4 VDD VDD sg13_lv_pmos w=1u l=0.13u            ; rise into DB slower than its fall
xp42 nand4 START VDD VDD sg13_lv_pmos w=1u l=0.13u            ; as above
xp43 nand4 enable VDD VDD sg13_lv_pmos w=1u l=0.13u           ; as above
xd4n D4 nand4 VSS VSS sg13_lv_nmos w=2u l=0.13u               ; low threshold, D falls early
xd4p D4 nand4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u             ; weak rise, D rises late
xt4n nand4 VDD DB4 VSS sg13_lv_nmos w=1u l=0.13u              ; passes a fall fast
xt4p nand4 VSS DB4 VDD sg13_lv_pmos w=0.3u l=0.13u            ; passes a rise slowly
xw4 D4 VSS cparasitic c=2f                                    ; route to the array edge; the lines inside it are extracted
xwb4 DB4 VSS cparasitic c=2f                                  ; as D4

* bit 3, as bit 4
xn31 nand3 CODE3 m3a VSS sg13_lv_nmos w=1.2u l=0.13u
xn32 m3a START m3b VSS sg13_lv_nmos w=1.2u l=0.13u
xn33 m3b enable VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp31 nand3 CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xp32 nand3 START VDD VDD sg13_lv_pmos w=1u l=0.13u
xp33 nand3 enable VDD VDD sg13_lv_pmos w=1u l=0.13u
xd3n D3 nand3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd3p D3 nand3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xt3n nand3 VDD DB3 VSS sg13_lv_nmos w=1u l=0.13u
xt3p nand3 VSS DB3 VDD sg13_lv_pmos w=0.3u l=0.13u
xw3 D3 VSS cparasitic c=2f
xwb3 DB3 VSS cparasitic c=2f

* bit 2, as bit 4
xn21 nand2 CODE2 m2a VSS sg13_lv_nmos w=1.2u l=0.13u
xn22 m2a START m2b VSS sg13_lv_nmos w=1.2u l=0.13u
xn23 m2b enable VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp21 nand2 CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xp22 nand2 START VDD VDD sg13_lv_pmos w=1u l=0.13u
xp23 nand2 enable VDD VDD sg13_lv_pmos w=1u l=0.13u
xd2n D2 nand2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd2p D2 nand2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xt2n nand2 VDD DB2 VSS sg13_lv_nmos w=1u l=0.13u
xt2p nand2 VSS DB2 VDD sg13_lv_pmos w=0.3u l=0.13u
xw2 D2 VSS cparasitic c=2f
xwb2 DB2 VSS cparasitic c=2f

* bit 1, as bit 4
xn11 nand1 CODE1 m1a VSS sg13_lv_nmos w=1.2u l=0.13u
xn12 m1a START m1b VSS sg13_lv_nmos w=1.2u l=0.13u
xn13 m1b enable VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp11 nand1 CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xp12 nand1 START VDD VDD sg13_lv_pmos w=1u l=0.13u
xp13 nand1 enable VDD VDD sg13_lv_pmos w=1u l=0.13u
xd1n D1 nand1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd1p D1 nand1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xt1n nand1 VDD DB1 VSS sg13_lv_nmos w=1u l=0.13u
xt1p nand1 VSS DB1 VDD sg13_lv_pmos w=0.3u l=0.13u
xw1 D1 VSS cparasitic c=2f
xwb1 DB1 VSS cparasitic c=2f

* bit 0, as bit 4
xn01 nand0 CODE0 m0a VSS sg13_lv_nmos w=1.2u l=0.13u
xn02 m0a START m0b VSS sg13_lv_nmos w=1.2u l=0.13u
xn03 m0b enable VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp01 nand0 CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xp02 nand0 START VDD VDD sg13_lv_pmos w=1u l=0.13u
xp03 nand0 enable VDD VDD sg13_lv_pmos w=1u l=0.13u
xd0n D0 nand0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd0p D0 nand0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xt0n nand0 VDD DB0 VSS sg13_lv_nmos w=1u l=0.13u
xt0p nand0 VSS DB0 VDD sg13_lv_pmos w=0.3u l=0.13u
xw0 D0 VSS cparasitic c=2f
xwb0 DB0 VSS cparasitic c=2f

.ends dac_drive
