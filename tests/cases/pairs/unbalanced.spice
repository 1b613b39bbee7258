* pair table case: AN has twice AP's coupling to VDD, SP more of SN's bottom plate
.subckt ramp_core AP AN SP SN FN VDD VSS
Cw0 AP VDD 1.0e-15
Cw1 AN VDD 2.0e-15
Cw2 AP VSS 5.0e-15
Cw3 AN VSS 5.0e-15
Cw4 SP VSS 100e-15
Cw5 SN VSS 100e-15
Cw6 SP FN 0.4e-15
Cw7 SN FP 0.1e-15
Cw8 FP VSS 50e-15
Cw9 FN VSS 50e-15
.ends ramp_core
