.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option seed=1 
.temp -40
.param vdd=1.62
