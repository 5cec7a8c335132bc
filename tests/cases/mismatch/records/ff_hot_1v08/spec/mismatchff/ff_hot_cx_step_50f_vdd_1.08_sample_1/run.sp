* run at ff, 1.08 V, fixed-seed mismatch sample
.lib nokit/models/cornerMOS.lib mos_ff_mismatch
.option seed=1 reltol=1e-4 method=gear
.param vdd=1.08
.param cx_step=50f
