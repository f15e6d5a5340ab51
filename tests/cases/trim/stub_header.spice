* kit-free header, off-nominal on purpose so the search must force 27 C and 1.5 V
.option seed=1
.temp 85
.param vdd=1.575
