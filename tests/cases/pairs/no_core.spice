* pair table case: no ramp_core subcircuit
.subckt ramp_azsw AP AN VDD VSS
Cw0 AP VDD 1.0e-15
Cw1 AN VDD 1.0e-15
.ends ramp_azsw
