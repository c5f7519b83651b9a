* tt_025C_1v80 without the kit's models, which a netlist of wires does not need
.temp 25
.param vdd=1.8
