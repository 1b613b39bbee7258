* pair table case: AN has no capacitors at all
.subckt ramp_core AP AN VDD VSS
Cw0 AP VDD 1.0e-15
Cw1 AP VSS 1.0e-15
.ends ramp_core
