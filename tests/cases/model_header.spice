* tt vdd=1.2
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 klu
.temp 25
.param vdd=1.2
