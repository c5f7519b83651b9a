* a header without the kit's models
.temp 25
.param vdd=1.8
