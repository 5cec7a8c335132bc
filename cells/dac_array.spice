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

.subckt dac_array VDD VSS VBP VBPC D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0 OUT

* DUMMY RING (32 units around the 3 x 11 core)
XRING0 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING1 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING2 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING3 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING4 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING5 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING6 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING7 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING8 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING9 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING10 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING11 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING12 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING13 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING14 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING15 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING16 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING17 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING18 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING19 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING20 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING21 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING22 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING23 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING24 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING25 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING26 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING27 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING28 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING29 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING30 VDD VSS VDD VDD VDD VDD VSS dac_unit
XRING31 VDD VSS VDD VDD VDD VDD VSS dac_unit

* CORE DUMMIES (both ends of the centre row)
XFILL0 VDD VSS VDD VDD VDD VDD VSS dac_unit
XFILL1 VDD VSS VDD VDD VDD VDD VSS dac_unit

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
