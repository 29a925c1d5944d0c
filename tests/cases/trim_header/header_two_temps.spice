.option seed=1 
.temp -40
.temp 27
.param vdd=1.62
