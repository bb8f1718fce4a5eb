* run at tt, 3.3 V, -20 C
.option seed=1
.temp -20
.param vdd=3.3
.end
