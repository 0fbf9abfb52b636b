.subckt phases VDD VSS CLK P_S P1 P2 P3 P4 UP DN RESET A_TOP_CM A_TOP_X B_TOP_CM B_TOP_X H_TOP_CM H_TOP_X A_BOT_OUT A_BOT_CM A_BOT_REFP A_BOT_REFN B_BOT_OUT B_BOT_CM H_BOT_IN H_BOT_OUT STROBE

* EARLY ENABLES
* An enable sets only while clear is high (every bottom drive low) and then holds on its
* own late signal, because clear drops as soon as the new bottom drives close.
Xearly_s clear late_s P_S VSS VSS VDD VDD early_s_n sky130_fd_sc_hd__o21ai_1
Xearly_1 clear late_1 P1 VSS VSS VDD VDD early_1_n sky130_fd_sc_hd__o21ai_1
Xearly_2 clear late_2 P2 VSS VSS VDD VDD early_2_n sky130_fd_sc_hd__o21ai_1
Xearly_3 clear late_3 P3 VSS VSS VDD VDD early_3_n sky130_fd_sc_hd__o21ai_1
Xearly_4 clear late_4 P4 VSS VSS VDD VDD early_4_n sky130_fd_sc_hd__o21ai_1
Cearly_s early_s_n VSS 3f  $ wire estimate
Cearly_1 early_1_n VSS 3f  $ wire estimate
Cearly_2 early_2_n VSS 3f  $ wire estimate
Cearly_3 early_3_n VSS 3f  $ wire estimate
Cearly_4 early_4_n VSS 3f  $ wire estimate

* MIDDLE ENABLES
* The switches on the X side open a few ns after the sampling switches to VCM, so every
* sample is fixed while the loop around the OTA is still closed.
Xmid_s VDD VSS early_s_n mid_s mid_s_n phases_mid
Xmid_1 VDD VSS early_1_n mid_1 mid_1_n phases_mid
Xmid_2 VDD VSS early_2_n mid_2 mid_2_n phases_mid
Xmid_3 VDD VSS early_3_n mid_3 mid_3_n phases_mid
Xmid_4 VDD VSS early_4_n mid_4 mid_4_n phases_mid

* LATE ENABLES
Xlate_s VDD VSS early_s_n late_s late_s_n phases_lag
Xlate_1 VDD VSS early_1_n late_1 late_1_n phases_lag
Xlate_2 VDD VSS early_2_n late_2 late_2_n phases_lag
Xlate_3 VDD VSS early_3_n late_3 late_3_n phases_lag
Xlate_4 VDD VSS early_4_n late_4 late_4_n phases_lag

* TOP PLATE DRIVES TO VCM
Xa_top_cm early_s_n early_1_n early_3_n VSS VSS VDD VDD A_TOP_CM sky130_fd_sc_hd__nand3_1
Xb_top_cm early_s_n early_1_n VSS VSS VDD VDD B_TOP_CM sky130_fd_sc_hd__nand2_1
Xh_top_cm early_s_n early_4_n VSS VSS VDD VDD H_TOP_CM sky130_fd_sc_hd__nand2_1

* TOP PLATE DRIVES TO X
* At the end of phase 2, a_top_x opens with the early enable and b_top_x with the middle one.
* X is then left by CB, as it is left by CH at the end of phase 1, so the charge that X
* carries into the CH island of phase 3 matches what it took out at the end of phase 1.
Xreset mid_s_n VSS VSS VDD VDD RESET sky130_fd_sc_hd__inv_1
Xa_top_x early_2_n mid_4_n VSS VSS VDD VDD A_TOP_X sky130_fd_sc_hd__nand2_1
Xb_top_x mid_2_n mid_4_n VSS VSS VDD VDD B_TOP_X sky130_fd_sc_hd__nand2_1
Xh_top_x mid_1_n mid_3_n VSS VSS VDD VDD H_TOP_X sky130_fd_sc_hd__nand2_1

* BOTTOM PLATE DRIVES
Xzero UP DN VSS VSS VDD VDD zero sky130_fd_sc_hd__nor2_1
Xa_bot_out late_1_n late_3_n late_4_n VSS VSS VDD VDD A_BOT_OUT sky130_fd_sc_hd__nand3_1
Xa_bot_cm late_2 zero late_s VSS VSS VDD VDD A_BOT_CM sky130_fd_sc_hd__a21o_1
Xa_bot_refp late_2 UP VSS VSS VDD VDD A_BOT_REFP sky130_fd_sc_hd__and2_1
Xa_bot_refn late_2 DN VSS VSS VDD VDD A_BOT_REFN sky130_fd_sc_hd__and2_1
Xb_bot_out late_2_n VSS VSS VDD VDD B_BOT_OUT sky130_fd_sc_hd__inv_1
Xb_bot_cm late_s_n late_1_n late_4_n VSS VSS VDD VDD B_BOT_CM sky130_fd_sc_hd__nand3_1
Xh_bot_in late_s_n VSS VSS VDD VDD H_BOT_IN sky130_fd_sc_hd__inv_1
Xh_bot_out late_1_n late_3_n late_4_n VSS VSS VDD VDD H_BOT_OUT sky130_fd_sc_hd__nand3_1

* INTERLOCK
* Only the bottom drives are watched. The top drives of a phase always open before its
* bottom drives, and watching them as well would race the hold on the late signal.
Xquiet_a A_BOT_OUT A_BOT_CM A_BOT_REFP A_BOT_REFN VSS VSS VDD VDD quiet_a sky130_fd_sc_hd__nor4_1
Xquiet_b B_BOT_OUT B_BOT_CM H_BOT_IN H_BOT_OUT VSS VSS VDD VDD quiet_b sky130_fd_sc_hd__nor4_1
Xquiet quiet_a quiet_b VSS VSS VDD VDD quiet sky130_fd_sc_hd__and2_1
Xgap VDD VSS quiet clear_raw gap_tail gap_ramp phases_delay
Xgap_stack gap_tail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one long device spreads least over corners
Xgap_cap gap_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ 60 fF, about 22 ns gap at tt and 16 ns at ff_hot
Xclear_n clear_raw VSS VSS VDD VDD clear_n sky130_fd_sc_hd__inv_1
Xclear clear_n VSS VSS VDD VDD clear sky130_fd_sc_hd__inv_1
Cclear clear VSS 5f  $ wire estimate

* STROBE
Xclk_n CLK VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_1
Xwindow_n clk_n P1 VSS VSS VDD VDD window_n sky130_fd_sc_hd__nand2_1
Xwindow window_n VSS VSS VDD VDD window sky130_fd_sc_hd__inv_1
Xpulse VDD VSS window expired_raw pulse_tail pulse_ramp phases_delay
Xpulse_stack_1 pulse_tail VDD pulse_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ three in series to save capacitor area
Xpulse_stack_2 pulse_1 VDD pulse_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpulse_stack_3 pulse_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpulse_cap pulse_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 128 fF centres the width in 60 to 200 ns
Xexpired_n expired_raw VSS VSS VDD VDD expired_n sky130_fd_sc_hd__inv_1
Xexpired expired_n VSS VSS VDD VDD expired sky130_fd_sc_hd__inv_1
Xstrobe window_n expired VSS VSS VDD VDD STROBE sky130_fd_sc_hd__nor2_2  $ two comparator clocks
.ends

* SLOW FALL INVERTER
* The pull-down runs through long devices placed outside with their gates on VDD, so the
* fall is slow with no bias current. The detector is long to limit crossbar current
* while its input ramps.
.subckt phases_delay VDD VSS in out tail ramp
Xpull_up ramp in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ fast recharge
Xswitch ramp in tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch only, the stack sets the current
Xdetect_p out ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long to limit crossbar current
Xdetect_n out ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long to limit crossbar current
.ends

* TOP TO BOTTOM LAG
* The long devices stay at l=15 because nfet_01v8 at w=0.42 and l=20 fails the ss model's
* parameter check (Pclm).
.subckt phases_lag VDD VSS early_n late late_n
Xdelay VDD VSS early_n late_raw_n tail ramp phases_delay
Xstack tail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one long device spreads least over corners
Xcap ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ 60 fF, leaves the middle enables at least 5 ns ahead
Xlate late_raw_n VSS VSS VDD VDD late sky130_fd_sc_hd__inv_1
Xlate_n late VSS VSS VDD VDD late_n sky130_fd_sc_hd__inv_1
Cwire late_n VSS 3f  $ wire estimate
.ends

* VCM TO X LAG
.subckt phases_mid VDD VSS early_n mid mid_n
Xdelay VDD VSS early_n mid_raw_n tail ramp phases_delay
Xstack tail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one long device spreads least over corners
Xcap ramp VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 25 fF, X side opens about 8 ns after the VCM side at tt
Xmid mid_raw_n VSS VSS VDD VDD mid sky130_fd_sc_hd__inv_1
Xmid_n mid VSS VSS VDD VDD mid_n sky130_fd_sc_hd__inv_1
Cwire mid_n VSS 3f  $ wire estimate
.ends
