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
* Breakpoints every 4 ns for 250 ns after each CLK falling edge keep the step short while
* the comparators decide. With longer steps ngspice can throw a regenerated StrongARM latch
* into its other state long after it has decided, which a run with a 1 ns step does not show.
.include $ROOT/build/benches/strobe_steps.spice

.options klu
.tran 0.2u 350u

.control
save v(vdd) v(xadc.out) v(xadc.p1)
run

* CA SAMPLES
* CA holds OUT against VCM until a_top_cm opens at the end of phases 1 and 3, so OUT is read
* 0.1 us before those edges. The kick residual compares OUT 0.1 us before the strobe, which
* comes 5 us into phase 1, with OUT 0.1 us before the end of phase 1. Each bit is found from
* its own rise of P1, because the first conversion has been seen to start one cycle early.
meas tran supply find v(vdd) at=100u
let half = supply / 2
let difference_worst = 0
let difference_low = 1e9
let difference_high = -1e9
let kick_worst = 0
foreach bit 1 2 3 4
  meas tran phase1 when v(xadc.p1)=$&half rise=$bit
  let before_strobe = phase1 + 4.9e-6
  let before_edge1 = phase1 + 9.9e-6
  let before_edge3 = phase1 + 29.9e-6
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
