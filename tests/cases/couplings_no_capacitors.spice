* A schematic of the stage, with devices and no parasitic capacitor
.subckt sc_stage VDD VSS X OUT A_BOT_REFP A_BOT_REFN A_BOT_CM
XCA1 A_TOP A_BOT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XSATX A_TOP X A_TOP_X VDD VSS sc_stage_switch
.ends sc_stage
