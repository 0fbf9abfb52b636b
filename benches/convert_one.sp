Lodecyc conversion of one level on transistors, controller cosimulated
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
* 100 kHz, reset ends at 50 us and the first conversion ends at 545 us
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 50u 0 50.002u {vdd})
RRST rst_src rst_n 200

* POWER-DOWN
VPD pd_src 0 0
RPD pd_src pd 200

* INPUT
VIN in_src 0 {level}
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
* StrongARM latch (scripts/strobe_steps.py).
.include $ROOT/build/benches/strobe_steps.spice

.options klu
.tran 0.5u 550u

.control
save v(vdd) v(clk) v(rst_n) v(pd) v(drdy) v(xadc.p1)
save v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
run
.include $ROOT/benches/sequence_check.ctl

* READ CODE
meas tran supply find v(vdd) at=548u
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran level_bit find v(c$bit) at=548u
  if level_bit > supply / 2
    let code = code + weight
  end
  let weight = weight * 2
end
echo "code = $&code"
.endc
.end
