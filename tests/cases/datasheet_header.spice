* tt
.temp 27
.param vdd=3.3
.param vddd=1.2
