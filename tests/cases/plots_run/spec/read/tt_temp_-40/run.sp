* stand-in deck header of a read run
.param vdd=1.8
.temp -40
