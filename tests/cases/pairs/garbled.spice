* pair table case: a coupling value that is not a number
.subckt ramp_core AP AN VDD VSS
Cw0 AP VDD 1.0e-15
Cw1 AN VDD one
.ends ramp_core
