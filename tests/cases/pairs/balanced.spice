* pair table case: every twin within tolerance
.subckt other A B
Cw0 AP VDD 9e-15
.ends other
.subckt ramp_core AP AN SP SN VDD VSS
Cw0 AP VDD 1.00e-15
Cw1 AN VDD 1.01e-15
Cw2 AP VSS 5.0f
Cw3 VSS AN 5.05f
Cw4 AP AN 2e-15
Cw5 AP SP 0.30e-15
Cw6 AN SN 0.32e-15
Cw7 SP VSS 100e-15
Cw8 SN VSS 100.5e-15
Cw9 SP SN 10e-15
Cw10 AP SN 0.10e-15
Cw11 AN SP 0.12e-15
Cw12 QP VSS 1e-15
Cw13 QN VSS 1e-15
Cw14 VBP VSS 3e-15
.ends ramp_core
