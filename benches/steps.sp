Lodecyc conversions 2 LSB either side of both comparator thresholds, controller cosimulated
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
* 100 kHz, reset ends at 50 us and the conversions end at 545, 1045, 1545 and 2045 us
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 50u 0 50.002u {vdd})
RRST rst_src rst_n 200

* POWER-DOWN
VPD pd_src 0 0
RPD pd_src pd 200

* INPUT
* VCM + Vref/4 and VCM - Vref/4, each 2 LSB (1.5625 mV) below and above. Each level is held
* through the track cycles of its own conversion only.
VIN in_src 0 pwl(0 0.9984375 300u 0.9984375 300.1u 1.0015625 800u 1.0015625 800.1u 0.7984375
+ 1300u 0.7984375 1300.1u 0.8015625)
RIN in_src in 1k

* CONVERTER
Xadc vdd 0 in refp refn cm clk rst_n pd c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 drdy lodecyc

* OUTPUT LOADS
CL9 c9 0 10f
CL8 c8 0 10f
CL7 c7 0 10f
CL6 c6 0 10f
CL5 c5 0 10f
CL4 c4 0 10f
CL3 c3 0 10f
CL2 c2 0 10f
CL1 c1 0 10f
CL0 c0 0 10f
CLD drdy 0 10f

* TIME STEP
* Breakpoints every 8 ns through each strobe keep a rejected step from resetting a decided
* StrongARM latch (scripts/strobe_steps.py). They follow the strobe times of the sequence
* that the check below holds.
.include $ROOT/build/benches/strobe_steps.spice

.options klu
.tran 0.5u 2050u

.control
save v(vdd) v(clk) v(rst_n) v(pd) v(drdy) v(xadc.p1)
save v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xadc.out)
run
.include $ROOT/benches/sequence_check.ctl

* READ CODES
* Each code is read 3 us after the edge that ends its conversion.
let codes = vector(4)
let index = 0
foreach moment 548e-6 1048e-6 1548e-6 2048e-6
  meas tran supply find v(vdd) at=$moment
  let value = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(c$bit) at=$moment
    if level > supply / 2
      let value = value + weight
    end
    let weight = weight * 2
  end
  let codes[index] = value
  let index = index + 1
end

* Across each threshold the code must rise by 4 LSB, whichever way the comparator decides.
let step_high_lsb = codes[1] - codes[0]
let step_low_lsb = codes[3] - codes[2]
let step_error_lsb = abs(step_high_lsb - 4)
if abs(step_low_lsb - 4) > step_error_lsb
  let step_error_lsb = abs(step_low_lsb - 4)
end
let code_high_below = codes[0]
let code_high_above = codes[1]
let code_low_below = codes[2]
let code_low_above = codes[3]
echo "code_high_below = $&code_high_below"
echo "code_high_above = $&code_high_above"
echo "code_low_below = $&code_low_below"
echo "code_low_above = $&code_low_above"
echo "step_high_lsb = $&step_high_lsb"
echo "step_low_lsb = $&step_low_lsb"
echo "step_error_lsb = $&step_error_lsb"
.endc
.end
