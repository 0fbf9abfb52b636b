Lodecyc phase-1 and phase-3 samples of OUT on CA, stage with its phase generator, ladder and comparators

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
VCM cm_src 0 {vcm}
RREFP refp_src refp 100
RREFN refn_src refn 100
RCM cm_src cm 100

* CLOCK
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200

* INPUT
* 0.97 V gives D = 0, +1, -1, +1 in four bits, so OUT visits both sides of VCM. The first
* residues of 0.8016 V and 1.0016 V lie 1.6 mV above the nominal VTH_L and VTH_H, where the
* comparators decide slowly and kick hardest.
VIN in_src 0 pwl(0 0.97 215u 0.97 215.1u 0.8016 275u 0.8016 275.1u 1.0016)
RIN in_src in 1k

* PHASE LINES
* Three conversions: track, then four bits of 0.97 V from 55 us, then the first bit alone of
* 0.8016 V from 245 us and of 1.0016 V from 305 us. Each line changes 1 ns after the CLK
* edge and passes two kit buffers, as a controller register would.
VPS ps_src 0 pwl(0 {vdd} 55.001u {vdd} 55.002u 0 215.001u 0 215.002u {vdd}
+ 245.001u {vdd} 245.002u 0 275.001u 0 275.002u {vdd} 305.001u {vdd} 305.002u 0)
VP1 p1_src 0 pwl(0 0 55.001u 0 55.002u {vdd} 65.001u {vdd} 65.002u 0 95.001u 0 95.002u {vdd}
+ 105.001u {vdd} 105.002u 0 135.001u 0 135.002u {vdd} 145.001u {vdd} 145.002u 0
+ 175.001u 0 175.002u {vdd} 185.001u {vdd} 185.002u 0 245.001u 0 245.002u {vdd}
+ 255.001u {vdd} 255.002u 0 305.001u 0 305.002u {vdd} 315.001u {vdd} 315.002u 0)
VP2 p2_src 0 pwl(0 0 65.001u 0 65.002u {vdd} 75.001u {vdd} 75.002u 0 105.001u 0 105.002u {vdd}
+ 115.001u {vdd} 115.002u 0 145.001u 0 145.002u {vdd} 155.001u {vdd} 155.002u 0
+ 185.001u 0 185.002u {vdd} 195.001u {vdd} 195.002u 0 255.001u 0 255.002u {vdd}
+ 265.001u {vdd} 265.002u 0 315.001u 0 315.002u {vdd} 325.001u {vdd} 325.002u 0)
VP3 p3_src 0 pwl(0 0 75.001u 0 75.002u {vdd} 85.001u {vdd} 85.002u 0 115.001u 0 115.002u {vdd}
+ 125.001u {vdd} 125.002u 0 155.001u 0 155.002u {vdd} 165.001u {vdd} 165.002u 0
+ 195.001u 0 195.002u {vdd} 205.001u {vdd} 205.002u 0 265.001u 0 265.002u {vdd}
+ 275.001u {vdd} 275.002u 0 325.001u 0 325.002u {vdd})
VP4 p4_src 0 pwl(0 0 85.001u 0 85.002u {vdd} 95.001u {vdd} 95.002u 0 125.001u 0 125.002u {vdd}
+ 135.001u {vdd} 135.002u 0 165.001u 0 165.002u {vdd} 175.001u {vdd} 175.002u 0
+ 205.001u 0 205.002u {vdd} 215.001u {vdd} 215.002u 0)
Xps_source ps_src 0 0 vdd vdd ps_mid sky130_fd_sc_hd__buf_1
Xp1_source p1_src 0 0 vdd vdd p1_mid sky130_fd_sc_hd__buf_1
Xp2_source p2_src 0 0 vdd vdd p2_mid sky130_fd_sc_hd__buf_1
Xp3_source p3_src 0 0 vdd vdd p3_mid sky130_fd_sc_hd__buf_1
Xp4_source p4_src 0 0 vdd vdd p4_mid sky130_fd_sc_hd__buf_1
Xps_register ps_mid 0 0 vdd vdd ps sky130_fd_sc_hd__buf_1
Xp1_register p1_mid 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
Xp2_register p2_mid 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
Xp3_register p3_mid 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_1
Xp4_register p4_mid 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_1

* DECISION REGISTERS
* The comparators' own decisions are taken at the start of phase 2, as the controller takes
* them, so a bit near a threshold goes on the way its comparator chose.
Xup_register p2 cmp_h 0 0 vdd vdd up sky130_fd_sc_hd__dfxtp_1
Xdn_register p2 cmp_l 0 0 vdd vdd cmp_l_held dn sky130_fd_sc_hd__dfxbp_1

* ANALOG CORE
Xbias vdd 0 0 ibias bias
Xstage vdd 0 in refp refn cm ibias 0 x x out reset a_top_cm a_top_x b_top_cm b_top_x
+ h_top_cm h_top_x a_bot_out a_bot_cm a_bot_refp a_bot_refn b_bot_out b_bot_cm h_bot_in h_bot_out
+ sc_stage
Xladder vdd refp refn 0 0 vth_h vth_l ladder
Xcmp_h vdd 0 out vth_h strobe cmp_h comparator
Xcmp_l vdd 0 out vth_l strobe cmp_l comparator
Xphases vdd 0 clk ps p1 p2 p3 p4 up dn reset a_top_cm a_top_x b_top_cm b_top_x h_top_cm
+ h_top_x a_bot_out a_bot_cm a_bot_refp a_bot_refn b_bot_out b_bot_cm h_bot_in h_bot_out strobe
+ phases

* WIRE LOADS
* The converter's estimates between blocks
CWOUT out 0 20f
CWVTH_H vth_h 0 5f
CWVTH_L vth_l 0 5f
CWSTROBE strobe 0 10f
CWCMP_H cmp_h 0 5f
CWCMP_L cmp_l 0 5f
CWRESET reset 0 10f
CWA_TOP_CM a_top_cm 0 10f
CWA_TOP_X a_top_x 0 10f
CWB_TOP_CM b_top_cm 0 10f
CWB_TOP_X b_top_x 0 10f
CWH_TOP_CM h_top_cm 0 10f
CWH_TOP_X h_top_x 0 10f
CWA_BOT_OUT a_bot_out 0 10f
CWA_BOT_CM a_bot_cm 0 10f
CWA_BOT_REFP a_bot_refp 0 10f
CWA_BOT_REFN a_bot_refn 0 10f
CWB_BOT_OUT b_bot_out 0 10f
CWB_BOT_CM b_bot_cm 0 10f
CWH_BOT_IN h_bot_in 0 10f
CWH_BOT_OUT h_bot_out 0 10f

* TIME STEP
* Breakpoints every 4 ns for 250 ns after each CLK falling edge keep the step short while
* the comparators decide. With longer steps ngspice can throw a regenerated StrongARM latch
* into its other state long after it has decided, which a run with a 1 ns step does not show.
.include $ROOT/build/benches/fall_steps.spice

* The samples are compared to a few uV, far below what the default tolerances resolve. They
* leave trapezoidal ringing of up to 0.8 mV on OUT after each phase edge, and charge on the
* floating plates is kept only to about reltol times the currents of the edge transients.
.options klu reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-16
.tran 0.2u 336u

.control
save v(vdd) v(out) v(p1) v(cmp_h) v(cmp_l)
run

* CA SAMPLES
* CA holds OUT against VCM until a_top_cm opens at the end of phases 1 and 3, so OUT is read
* 0.1 us before those edges. The kick residual compares OUT 0.1 us before the strobe, which
* comes 5 us into phase 1, with OUT 0.1 us before the end of phase 1.
meas tran supply find v(vdd) at=1u
let half = supply / 2
let difference_worst = 0
let difference_low = 1e9
let difference_high = -1e9
let kick_worst = 0
foreach bit 1 2 3 4 5 6
  meas tran phase1 when v(p1)=$&half rise=$bit
  let before_strobe = phase1 + 4.9e-6
  let before_edge1 = phase1 + 9.9e-6
  let before_edge3 = phase1 + 29.9e-6
  meas tran settled find v(out) at=$&before_strobe
  meas tran sample1 find v(out) at=$&before_edge1
  meas tran sample3 find v(out) at=$&before_edge3
  meas tran high find v(cmp_h) at=$&before_edge1
  meas tran low find v(cmp_l) at=$&before_edge1
  let decision = (high gt half) + (low gt half) - 1
  let difference = (sample1 - sample3) * 1e6
  let kick = abs(sample1 - settled) * 1e6
  echo "bit $bit out $&sample1 $&sample3 decision $&decision difference $&difference uV kick $&kick uV"
  if abs(difference) > difference_worst
    let difference_worst = abs(difference)
  end
  if difference < difference_low
    let difference_low = difference
  end
  if difference > difference_high
    let difference_high = difference
  end
  if kick > kick_worst
    let kick_worst = kick
  end
end
let kick_diff_uv = difference_worst
let kick_diff_spread_uv = difference_high - difference_low
let kick_residual_uv = kick_worst
echo "kick_diff_uv = $&kick_diff_uv"
echo "kick_diff_spread_uv = $&kick_diff_spread_uv"
echo "kick_residual_uv = $&kick_residual_uv"
.endc
.end
