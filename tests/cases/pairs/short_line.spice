* pair table case: a coupling line without its value
.subckt ramp_core AP AN VDD VSS
Cw0 AP VDD 1.0e-15
Cw1 AN VDD
.ends ramp_core
