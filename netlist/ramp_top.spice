* ramp_top: wiring of the ramp generator leaves
.include ramp_core.spice
.include ramp_inswitch.spice
.include ramp_azsw.spice
.include ramp_cmfb.spice
.include ramp_bias.spice
.include ramp_clkgen.spice

.subckt ramp_top VDD VSS VREFP VREFN VCM VPREP VPREN IBIAS CLK RST AZ STEP UP OUTP OUTN

XCORE AP AN OUTP OUTN O1P O1N CMC1 CMC2 SP SN FP FN TP TN B1P B2P B1N B2N IBIAS VBP VBNC VBPC VDD VSS
+ ramp_core
XINSW B1P B2P B1N B2N TP TN SP SN VREFP VREFN VCM BA BAB BB BBB TV TVB TS TSB VDD VSS ramp_inswitch
XAZSW SP SN AP AN OUTP OUTN FP FN VCM VPREP VPREN AZA AZAB AZS AZSB RUN RUNB PRE PREB VDD VSS ramp_azsw
XCMFB O1P O1N CMC1 VCM1 OUTP OUTN CMC2 VCM IBIAS VBP P1 P1B P2 P2B VDD VSS ramp_cmfb
XBIAS IBIAS VBP VBNC VBPC VCM1 VDD VSS ramp_bias
XCLK CLK RST AZ STEP UP P1 P1B P2 P2B BA BAB BB BBB TV TVB TS TSB AZA AZAB AZS AZSB RUN RUNB PRE PREB
+ VDD VSS ramp_clkgen

.ends ramp_top
