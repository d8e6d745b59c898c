* tt
.param MC_PR_SWITCH=0
.option seed=1
.temp 27
