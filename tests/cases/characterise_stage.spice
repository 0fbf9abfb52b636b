* sc_stage, extracted
.subckt sc_stage VDD VSS VIN VREFP VREFN VCM IBIAS X XIN OUT RESET A_TOP_CM A_TOP_X B_TOP_CM B_TOP_X
+ H_TOP_CM H_TOP_X A_BOT_OUT A_BOT_CM A_BOT_REFP A_BOT_REFN B_BOT_OUT B_BOT_CM H_BOT_IN H_BOT_OUT
X0 VSS IBIAS tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X2 b_top b_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X3 stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X7 a_top a_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X9 h_bot h_top sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X12 zero OUT sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X13 mirror XIN tail VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X14 tail XIN mirror VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X15 tail VCM stage1 VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X16 stage1 VCM tail VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X17 VDD mirror mirror VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X18 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X19 VDD mirror stage1 VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X20 a_top a_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X21 b_top b_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X22 h_top h_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X23 a_top A_TOP_X X VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X24 OUT stage1 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X25 stage1 zero VSS sky130_fd_pr__res_high_po_0p35 l=64
Cw0 X VSS 2.97e-14
.ends sc_stage
