* run at tt, 1.2 V, 27 C
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param vdd_lp=1.0
