sc_stage residue shift of one bit with D = 0, phases and comparators on transistors

.param high={vdd}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
Vstimulus vdd_stimulus 0 {vdd}
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
VCM cm_src 0 {vcm}
RREFP refp_src refp 100
RREFN refn_src refn 100
RCM cm_src cm 100

* INPUT AT THE SIGNAL GROUND
VIN in_src 0 {vcm}
RIN in_src in 1k

* CONTROLLER STIMULUS
* Track for three cycles, then p1 p2 p3 p4 of bit 1 and p1 of bit 2, one 10 us cycle each.
* UP and DN stay low, so every phase 2 takes D = 0.
Vclk clk_source 0 pulse(0 {high} 0 1n 1n {5u-1n} 10u)
Vps ps_source 0 pwl(0 {high} 30u {high} 30.001u 0)
Vp1 p1_source 0 pwl(0 0 30u 0 30.001u {high} 40u {high} 40.001u 0 70u 0 70.001u {high})
Vp2 p2_source 0 pwl(0 0 40u 0 40.001u {high} 50u {high} 50.001u 0)
Vp3 p3_source 0 pwl(0 0 50u 0 50.001u {high} 60u {high} 60.001u 0)
Vp4 p4_source 0 pwl(0 0 60u 0 60.001u {high} 70u {high} 70.001u 0)
Vupdn updn_source 0 0

* Kit buffers give real edges, and the phase lines take a second one so that they
* follow the CLK edge as a register would.
Xclk_buffer clk_source 0 0 vdd_stimulus vdd_stimulus clk sky130_fd_sc_hd__buf_2
Xps_buffer ps_source 0 0 vdd_stimulus vdd_stimulus ps_mid sky130_fd_sc_hd__buf_2
Xp1_buffer p1_source 0 0 vdd_stimulus vdd_stimulus p1_mid sky130_fd_sc_hd__buf_2
Xp2_buffer p2_source 0 0 vdd_stimulus vdd_stimulus p2_mid sky130_fd_sc_hd__buf_2
Xp3_buffer p3_source 0 0 vdd_stimulus vdd_stimulus p3_mid sky130_fd_sc_hd__buf_2
Xp4_buffer p4_source 0 0 vdd_stimulus vdd_stimulus p4_mid sky130_fd_sc_hd__buf_2
Xps_register ps_mid 0 0 vdd_stimulus vdd_stimulus p_s sky130_fd_sc_hd__buf_2
Xp1_register p1_mid 0 0 vdd_stimulus vdd_stimulus p1 sky130_fd_sc_hd__buf_2
Xp2_register p2_mid 0 0 vdd_stimulus vdd_stimulus p2 sky130_fd_sc_hd__buf_2
Xp3_register p3_mid 0 0 vdd_stimulus vdd_stimulus p3 sky130_fd_sc_hd__buf_2
Xp4_register p4_mid 0 0 vdd_stimulus vdd_stimulus p4 sky130_fd_sc_hd__buf_2
Xupdn_register updn_source 0 0 vdd_stimulus vdd_stimulus updn sky130_fd_sc_hd__buf_2

* ANALOG CORE
Xbias vdd 0 0 ibias bias
Xstage vdd 0 in refp refn cm ibias 0 x x out reset a_top_cm a_top_x b_top_cm b_top_x
+ h_top_cm h_top_x a_bot_out a_bot_cm a_bot_refp a_bot_refn b_bot_out b_bot_cm h_bot_in h_bot_out
+ sc_stage
Xphases vdd 0 clk p_s p1 p2 p3 p4 updn updn reset a_top_cm a_top_x b_top_cm b_top_x h_top_cm
+ h_top_x a_bot_out a_bot_cm a_bot_refp a_bot_refn b_bot_out b_bot_cm h_bot_in h_bot_out strobe
+ phases

* NEXT STAGE
* The ladder and both comparators load OUT and kick it at each strobe, as in the converter.
Xladder vdd refp refn 0 0 vth_h vth_l ladder
Xcmp_h vdd 0 out vth_h strobe cmp_h comparator
Xcmp_l vdd 0 out vth_l strobe cmp_l comparator
Ccmp_h cmp_h 0 5f $ estimate, controller input and route
Ccmp_l cmp_l 0 5f $ estimate

* WIRE LOADS
* The same estimates as the top level for the routes between the blocks
Cw_out out 0 20f
Cw_strobe strobe 0 10f
Cw_reset reset 0 10f
Cw_a_top_cm a_top_cm 0 10f
Cw_a_top_x a_top_x 0 10f
Cw_b_top_cm b_top_cm 0 10f
Cw_b_top_x b_top_x 0 10f
Cw_h_top_cm h_top_cm 0 10f
Cw_h_top_x h_top_x 0 10f
Cw_a_bot_out a_bot_out 0 10f
Cw_a_bot_cm a_bot_cm 0 10f
Cw_a_bot_refp a_bot_refp 0 10f
Cw_a_bot_refn a_bot_refn 0 10f
Cw_b_bot_out b_bot_out 0 10f
Cw_b_bot_cm b_bot_cm 0 10f
Cw_h_bot_in h_bot_in 0 10f
Cw_h_bot_out h_bot_out 0 10f

.options klu
.tran 0.2u 80.5u

.control
save v(out) v(cm)
run

* RESIDUES
* OUT is read 0.1 us before the end of each phase 1, where CA takes its first sample.
* From v = 0 with D = 0 the ideal residue is 2v, so c = v2 - 2 v1.
meas tran out_bit1 find v(out) at=39.9u
meas tran cm_bit1 find v(cm) at=39.9u
meas tran out_bit2 find v(out) at=79.9u
meas tran cm_bit2 find v(cm) at=79.9u
let residue_bit1_mv = 1000 * (out_bit1 - cm_bit1)
let residue_bit2_mv = 1000 * (out_bit2 - cm_bit2)
let shift_mv = residue_bit2_mv - 2 * residue_bit1_mv
echo "residue_bit1_mv = $&residue_bit1_mv"
echo "residue_bit2_mv = $&residue_bit2_mv"
echo "shift_mv = $&shift_mv"
.endc
.end
