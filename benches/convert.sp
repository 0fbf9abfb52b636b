Lodecyc conversions of 0.6, 0.9 and 1.2 V on transistors, controller cosimulated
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
* 100 kHz, reset ends at 50 us and each conversion ends 500 us after the one before, at 545 us first
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 50u 0 50.002u {vdd})
RRST rst_src rst_n 200

* POWER-DOWN
VPD pd_src 0 0
RPD pd_src pd 200

* INPUT
* Each level is held through the track cycles of its own conversion only.
VIN in_src 0 pwl(0 0.6 300u 0.6 300.1u 0.9 800u 0.9 800.1u 1.2)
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
.tran 0.5u 1550u

.control
save v(vdd) v(clk) v(rst_n) v(pd) v(drdy) v(xadc.p1)
save v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xadc.out)
run
.include $ROOT/benches/sequence_check.ctl

* READ CODES
* Each code is read 3 us after the edge that ends its conversion.
let codes = vector(3)
let index = 0
foreach moment 548e-6 1048e-6 1548e-6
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

let code_0v6 = codes[0]
let code_0v9 = codes[1]
let code_1v2 = codes[2]
let span_lsb = code_1v2 - code_0v6
let offset_lsb = code_0v9 - 512
let error_low = abs(code_0v6 - (code_0v9 - 384))
let error_high = abs(code_1v2 - (code_0v9 + 384))
let code_error_lsb = error_low
if error_high > error_low
  let code_error_lsb = error_high
end
echo "code_0v6 = $&code_0v6"
echo "code_0v9 = $&code_0v9"
echo "code_1v2 = $&code_1v2"
echo "span_lsb = $&span_lsb"
echo "offset_lsb = $&offset_lsb"
echo "code_error_lsb = $&code_error_lsb"
.endc
.end
