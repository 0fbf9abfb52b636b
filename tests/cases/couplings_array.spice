* Capacitor array of 4 by 5 units: CA, CB and CH of two units each and a ring of 14 dummies,
* with the second CH unit drawn 15.8 by 2 um, and Cc at its own size outside the array.
.subckt sc_stage VDD VSS X OUT A_BOT_REFP A_BOT_REFN A_BOT_CM
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X6 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X7 a_top a_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X8 b_top b_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X9 h_top h_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X10 zero OUT sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X11 h_top h_bot sky130_fd_pr__cap_mim_m3_1 l=2 w=15.8
X12 b_top b_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X13 a_top a_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X14 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X15 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X16 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X17 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X18 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X19 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X20 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
Cw0 X VSS 21f
.ends sc_stage
