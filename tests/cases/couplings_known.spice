* Known couplings: X 0.3 fF to OUT and 0.1 fF to B_BOT, A_TOP 0.2 fF to H_BOT (its own
* A_BOT does not count), REFP 0.05 fF to A_TOP in two pieces, the rest to VSS alone.
.subckt other A_TOP OUT
C1 A_TOP OUT 9f
.ends
.subckt sc_stage VDD VSS X OUT A_BOT_REFP A_BOT_REFN A_BOT_CM
X0 A_TOP A_BOT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Cw0 X OUT 3e-16
Cw1 B_BOT X 0.1f
Cw2 X VSS 12.5f
Cw3 A_TOP A_BOT 0.7f
Cw4 H_BOT A_TOP 2e-16
Cw5 A_TOP A_BOT_REFP 3e-17
Cw6 A_BOT_REFP A_TOP
+ 2e-17
Cw7 B_TOP VSS 1f
Cw8 H_TOP VSS 1f
Cw9 A_BOT VSS 1f
Cw10 OUT VSS 30f
Cw11 A_BOT_REFN VSS 1f
Cw12 A_BOT_CM VSS 1f
.ends sc_stage
