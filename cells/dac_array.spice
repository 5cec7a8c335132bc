.subckt dac_unit VDD VSS VBP VBPC D DB OUT
* Nine 10 um segments in series act as one 90 um source: gm/ID about 5 at 50 nA for a
* smaller thermal and filter noise, and 54 um2 of gate for the flicker part.
XS1 s1 VBP VDD VDD sg13_lv_pmos w=0.6u l=10u     ; W at the matching floor
XS2 s2 VBP s1 VDD sg13_lv_pmos w=0.6u l=10u
XS3 s3 VBP s2 VDD sg13_lv_pmos w=0.6u l=10u
XS4 s4 VBP s3 VDD sg13_lv_pmos w=0.6u l=10u
XS5 s5 VBP s4 VDD sg13_lv_pmos w=0.6u l=10u
XS6 s6 VBP s5 VDD sg13_lv_pmos w=0.6u l=10u
XS7 s7 VBP s6 VDD sg13_lv_pmos w=0.6u l=10u
XS8 s8 VBP s7 VDD sg13_lv_pmos w=0.6u l=10u
XS9 casc VBP s8 VDD sg13_lv_pmos w=0.6u l=10u    ; drain end, its VDsat sets the source margin
XC steer VBPC casc VDD sg13_lv_pmos w=0.6u l=1u  ; cascode in weak inversion, VDsat about 0.11 V
XO OUT DB steer VDD sg13_lv_pmos w=1u l=0.2u     ; wide and short for a low VSG at the steering node
XD VSS D steer VDD sg13_lv_pmos w=1u l=0.2u      ; equal to XO so the steering node holds when the bit flips
.ends dac_unit

* A dummy has a unit's outline with each source strip's three gates drawn as one 30.6 um
* gate over the 0.3 um gaps, so it holds six devices in place of twelve. Every gate and
* the left strip's top are on VDD and both pair drains on VSS, as in the layout.
.subckt dac_dummy VDD VSS
XS1 jump VDD VDD VDD sg13_lv_pmos w=0.6u l=30.6u    ; left strip, VDD to the jumper
XS2 bridge VDD jump VDD sg13_lv_pmos w=0.6u l=30.6u ; right strip, up to the bridge
XS3 casc VDD bridge VDD sg13_lv_pmos w=0.6u l=30.6u ; middle strip, down to the cascode
XC steer VDD casc VDD sg13_lv_pmos w=0.6u l=1u
XO VSS VDD steer VDD sg13_lv_pmos w=1u l=0.2u
XD VSS VDD steer VDD sg13_lv_pmos w=1u l=0.2u
.ends dac_dummy

.subckt dac_array VDD VSS VBP VBPC D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0 OUT

* DUMMY RING (32 units around the 3 x 11 core)
XRING0 VDD VSS dac_dummy
XRING1 VDD VSS dac_dummy
XRING2 VDD VSS dac_dummy
XRING3 VDD VSS dac_dummy
XRING4 VDD VSS dac_dummy
XRING5 VDD VSS dac_dummy
XRING6 VDD VSS dac_dummy
XRING7 VDD VSS dac_dummy
XRING8 VDD VSS dac_dummy
XRING9 VDD VSS dac_dummy
XRING10 VDD VSS dac_dummy
XRING11 VDD VSS dac_dummy
XRING12 VDD VSS dac_dummy
XRING13 VDD VSS dac_dummy
XRING14 VDD VSS dac_dummy
XRING15 VDD VSS dac_dummy
XRING16 VDD VSS dac_dummy
XRING17 VDD VSS dac_dummy
XRING18 VDD VSS dac_dummy
XRING19 VDD VSS dac_dummy
XRING20 VDD VSS dac_dummy
XRING21 VDD VSS dac_dummy
XRING22 VDD VSS dac_dummy
XRING23 VDD VSS dac_dummy
XRING24 VDD VSS dac_dummy
XRING25 VDD VSS dac_dummy
XRING26 VDD VSS dac_dummy
XRING27 VDD VSS dac_dummy
XRING28 VDD VSS dac_dummy
XRING29 VDD VSS dac_dummy
XRING30 VDD VSS dac_dummy
XRING31 VDD VSS dac_dummy

* CORE DUMMIES (both ends of the centre row)
XFILL0 VDD VSS dac_dummy
XFILL1 VDD VSS dac_dummy

* BIT 4
XB4U0 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U1 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U2 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U3 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U4 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U5 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U6 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U7 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U8 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U9 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U10 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U11 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U12 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U13 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U14 VDD VSS VBP VBPC D4 DB4 OUT dac_unit
XB4U15 VDD VSS VBP VBPC D4 DB4 OUT dac_unit

* BIT 3
XB3U0 VDD VSS VBP VBPC D3 DB3 OUT dac_unit
XB3U1 VDD VSS VBP VBPC D3 DB3 OUT dac_unit
XB3U2 VDD VSS VBP VBPC D3 DB3 OUT dac_unit
XB3U3 VDD VSS VBP VBPC D3 DB3 OUT dac_unit
XB3U4 VDD VSS VBP VBPC D3 DB3 OUT dac_unit
XB3U5 VDD VSS VBP VBPC D3 DB3 OUT dac_unit
XB3U6 VDD VSS VBP VBPC D3 DB3 OUT dac_unit
XB3U7 VDD VSS VBP VBPC D3 DB3 OUT dac_unit

* BIT 2
XB2U0 VDD VSS VBP VBPC D2 DB2 OUT dac_unit
XB2U1 VDD VSS VBP VBPC D2 DB2 OUT dac_unit
XB2U2 VDD VSS VBP VBPC D2 DB2 OUT dac_unit
XB2U3 VDD VSS VBP VBPC D2 DB2 OUT dac_unit

* BIT 1
XB1U0 VDD VSS VBP VBPC D1 DB1 OUT dac_unit
XB1U1 VDD VSS VBP VBPC D1 DB1 OUT dac_unit

* BIT 0
XB0U0 VDD VSS VBP VBPC D0 DB0 OUT dac_unit

.ends dac_array
