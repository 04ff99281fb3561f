* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.option seed=1 klu method=gear
.temp 27
.param vdd=1.8
