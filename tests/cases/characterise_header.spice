* tt sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /kits/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=3 
.temp 27
.param vdd=1.8
.param vrefp=1.3
.param vrefn=0.5
.param vcm=0.9
