.subckt ctrl VDD VSS CLK RST_N PD CMP_H CMP_L P_S P1 P2 P3 P4 UP DN PD_A CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DRDY

* INPUT RECEIVERS
* One inverter an input loads the nets and sharpens the edges as a buffer would.
* ctrl_cosim.sv takes the inputs inverted.
Xr_clk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__inv_1
Xr_rst RST_N VSS VSS VDD VDD rst_b sky130_fd_sc_hd__inv_1
Xr_pd PD VSS VSS VDD VDD pd_b sky130_fd_sc_hd__inv_1
Xr_cmph CMP_H VSS VSS VDD VDD cmph_b sky130_fd_sc_hd__inv_1
Xr_cmpl CMP_L VSS VSS VDD VDD cmpl_b sky130_fd_sc_hd__inv_1

* One threshold at half the supply, with no band between in_low and in_high. A time point
* inside such a band gives an unknown input, and Icarus takes 0 to x and x to 1 as two rising
* clock edges, so the controller counted one edge twice when a step landed on a clock edge.
Ain [clk_b rst_b pd_b cmph_b cmpl_b] [d_clk d_rst d_pd d_cmph d_cmpl] ctrl_in
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p

* RTL
Actrl [d_clk d_rst d_pd d_cmph d_cmpl] [d_ps d_p1 d_p2 d_p3 d_p4 d_up d_dn d_pd_a
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_drdy] ctrl_rtl
* Outputs follow their clock edge by 1 ns. At 0.3 ns, near a kit flip-flop's clock to output,
* d_cosim cut steps back to before inputs that Icarus had already taken (time reversal errors).
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_cosim.vvp"] delay=1n

* OUTPUTS
* The bridge drives each port itself. An inverter behind it cost two more transistors a port
* in every Newton iteration. Ramps of 0.05 ns, as fast as that inverter's edges, moved the
* one-level code of 0.73 V at ss_cold by one, where it lies on a code edge.
Aout [d_ps d_p1 d_p2 d_p3 d_p4 d_up d_dn d_pd_a d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_drdy] [P_S P1 P2 P3 P4 UP DN PD_A CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DRDY] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
.ends
