Lodecyc first conversion of 0.97 V with breakpoints at the strobes alone, controller cosimulated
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

* POWER-DOWN
VPD pd_src 0 0
RPD pd_src pd 200

* INPUT
VIN in_src 0 0.97
RIN in_src in 1k

Xadc vdd 0 in refp refn cm clk rst_n pd c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 drdy lodecyc
CLD drdy 0 10f

* TIME STEP
* The setting under which the controller once took one clock edge twice after reset
.include $ROOT/build/benches/strobe_steps.spice

.options klu
.tran 0.2u 560u

.control
save v(vdd) v(clk) v(rst_n) v(pd) v(drdy) v(xadc.p1)
run
.include $ROOT/benches/sequence_check.ctl
.endc
.end
