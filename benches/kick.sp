Lodecyc samples of OUT on CA in phases 1 and 3 and the strobe kick, first four bits, cosimulated controller
.include $ROOT/lodecyc.spice
.include $ROOT/rtl/ctrl_cosim.spice

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
VCM cm_src 0 {vcm}
RREFP refp_src refp 100
RREFN refn_src refn 100
RCM cm_src cm 100

* CLOCK AND RESET
* Reset ends at 50 us, and phase 1 of bit k ends at 185 + 40 (k - 1) us.
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 50u 0 50.002u {vdd})
RRST rst_src rst_n 200

* INPUT
* 0.97 V gives D = 0, +1, -1, +1 in the first four bits, so OUT visits both sides of VCM.
VIN in_src 0 0.97
RIN in_src in 1k

Xadc vdd 0 in refp refn cm clk rst_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 drdy lodecyc

* TIME STEP
* Breakpoints every 4 ns for 250 ns after each CLK falling edge keep the step short through
* the strobe. With longer steps ngspice can throw a regenerated StrongARM latch into its
* other state long after it has decided, which a run with a 1 ns step does not show.
VSTEP step 0 pwl(0 0 9.99u 0 10u 0 10.004u 1m 10.008u 0 10.012u 1m 10.016u 0 10.020u 1m 10.024u
+ 0 10.028u 1m 10.032u 0 10.036u 1m 10.040u 0 10.044u 1m 10.048u 0 10.052u 1m 10.056u 0 10.060u
+ 1m 10.064u 0 10.068u 1m 10.072u 0 10.076u 1m 10.080u 0 10.084u 1m 10.088u 0 10.092u 1m 10.096u
+ 0 10.100u 1m 10.104u 0 10.108u 1m 10.112u 0 10.116u 1m 10.120u 0 10.124u 1m 10.128u 0 10.132u
+ 1m 10.136u 0 10.140u 1m 10.144u 0 10.148u 1m 10.152u 0 10.156u 1m 10.160u 0 10.164u 1m 10.168u
+ 0 10.172u 1m 10.176u 0 10.180u 1m 10.184u 0 10.188u 1m 10.192u 0 10.196u 1m 10.200u 0 10.204u
+ 1m 10.208u 0 10.212u 1m 10.216u 0 10.220u 1m 10.224u 0 10.228u 1m 10.232u 0 10.236u 1m 10.240u
+ 0 10.244u 1m 10.248u 0 20u 0) r=10u
RSTEP step 0 1k

.options klu
.tran 0.2u 350u

.control
save v(xadc.out)
run

* CA SAMPLES
* CA holds OUT against VCM until a_top_cm opens at the end of phases 1 and 3, so OUT is read
* 0.1 us before those edges. The kick residual compares OUT 0.1 us before the strobe, which
* comes 5 us into phase 1, with OUT 0.1 us before the end of phase 1.
let difference_worst = 0
let difference_low = 1e9
let difference_high = -1e9
let kick_worst = 0
foreach bit 0 1 2 3
  let before_strobe = 179.9e-6 + 40e-6 * $bit
  let before_edge1 = 184.9e-6 + 40e-6 * $bit
  let before_edge3 = 204.9e-6 + 40e-6 * $bit
  meas tran settled find v(xadc.out) at=$&before_strobe
  meas tran sample1 find v(xadc.out) at=$&before_edge1
  meas tran sample3 find v(xadc.out) at=$&before_edge3
  let difference = (sample1 - sample3) * 1e6
  let kick = abs(sample1 - settled) * 1e6
  echo "bit $bit out $&sample1 $&sample3 difference $&difference uV kick $&kick uV"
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
