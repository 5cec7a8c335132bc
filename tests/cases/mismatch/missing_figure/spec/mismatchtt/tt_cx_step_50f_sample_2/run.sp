* run at tt, fixed-seed mismatch sample
.lib nokit/models/cornerMOS.lib mos_tt_mismatch
.option seed=2 reltol=1e-4 method=gear
.param cx_step=50f
