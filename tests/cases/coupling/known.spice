* Hand-written extraction: two bias coupling differences, pairs in both orders, a
* continued line and a capacitor in another subcircuit that must not count.

.subckt bias VDD VSS REF VBP VBPC VBPCMP
C0 D0 VBP 1p
.ends bias

.subckt dac_array VDD VSS VBP VBPC D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0 OUT
X0 xb0u0_s1 VBP VDD VDD sg13_lv_pmos ad=0.264p pd=2.74u w=0.6u l=10u
X1 VSS D0 xb0u0_steer VDD sg13_lv_pmos w=1u l=0.2u
Cw0 D0 VBP 1.2e-17
Cw1 VBP D0 0.008f
Cw2 DB0 VBP 2e-17
Cw3 D1 VBP 1e-17
Cw4 DB1 VBP 1e-17
Cw5 D2 VBP 0.01f
Cw6 VBP DB2 0.05f
Cw7 D3
+ VBPC 3e-17
Cw8 DB3 VBPC 3e-17
Cw9 D4 VBPC 0.2f
Cw10 DB4 VBPC 1.3e-16
Cw11 D4 DB4 5e-16
Cw12 D3 VDD 2e-15
Cw13 OUT VBP 4e-16
.ends dac_array
