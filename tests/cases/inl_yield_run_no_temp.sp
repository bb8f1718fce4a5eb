* run at tt, 3.3 V, 27 C
.option seed=1
.param vdd=3.3
.end
