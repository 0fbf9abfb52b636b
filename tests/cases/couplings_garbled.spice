* A capacitor value that is no number
.subckt sc_stage VDD VSS X OUT
Cw0 X OUT 3e-1x6
.ends sc_stage
