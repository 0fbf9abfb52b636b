Lodecyc conversion of 1.2 V before and after a power-down, controller cosimulated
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
* 100 kHz, reset ends at 50 us and the first conversion at 545 us
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 50u 0 50.002u {vdd})
RRST rst_src rst_n 200

* POWER-DOWN
* PD rises in the middle of the second conversion and falls 200 us later, half a cycle before
* edge 1000 after the release of RST_N. The conversion after the wake then keeps the strobe
* times of the other converter decks and ends on the next 50th edge, at 1545 us.
VPD pd_src 0 pwl(0 0 850.5u 0 850.502u {vdd} 1050.5u {vdd} 1050.502u 0)
RPD pd_src pd 200

* INPUT
VIN in_src 0 1.2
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
* Breakpoints every 8 ns through each strobe, as in the convert deck (scripts/strobe_steps.py)
.include $ROOT/build/benches/strobe_steps.spice

.options klu
.tran 0.5u 1550u

.control
save v(vdd) v(clk) v(rst_n) v(pd) v(drdy) v(xadc.p1) v(xadc.pd_a)
save v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
save v(xadc.out) v(xadc.ibias) v(xadc.vth_h) v(xadc.vth_l)
run
.include $ROOT/benches/sequence_check.ctl

* CODES
* Read 3 us after the edges that end the conversion before power-down and the one after it
let codes = vector(2)
let index = 0
foreach moment 548e-6 1548e-6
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
let code_before = codes[0]
let code_after = codes[1]
let wake_error_lsb = abs(code_after - code_before)

* ANALOG WAKE
* From the fall of PD_A to the last time each node lies outside its band around its level
* late in the track after the wake: the mirror gate within 0.7 mV (about 2 % of the mirrored
* current in weak inversion), the ladder taps and OUT within 1 mV.
meas tran pd_a_fall when v(xadc.pd_a)=sequence_half fall=1
let settle_start = pd_a_fall
let settle_stop = 1170e-6
let bands = vector(4)
let bands[0] = 0.7e-3
let bands[1] = 1e-3
let bands[2] = 1e-3
let bands[3] = 1e-3
let wake_times = vector(4)
let index = 0
foreach node ibias vth_h vth_l out
  meas tran final_level avg v(xadc.$node) from=1160u to=1170u
  let settle_signal = v(xadc.$node)
  let settle_final = final_level
  let settle_band = bands[index]
.include $ROOT/benches/settle_time.ctl
  let wake_times[index] = settle_time * 1e6
  let index = index + 1
end
let wake_ibias_us = wake_times[0]
let wake_vth_h_us = wake_times[1]
let wake_vth_l_us = wake_times[2]
let wake_out_us = wake_times[3]
let wake_analog_us = vecmax(wake_times)

echo "wake_ibias_us = $&wake_ibias_us"
echo "wake_vth_h_us = $&wake_vth_h_us"
echo "wake_vth_l_us = $&wake_vth_l_us"
echo "wake_out_us = $&wake_out_us"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "wake_error_lsb = $&wake_error_lsb"
echo "wake_analog_us = $&wake_analog_us"
.endc
.end
