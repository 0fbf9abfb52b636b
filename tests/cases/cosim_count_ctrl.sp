Cosimulated controller alone with reltol at 1e-5, two conversions
.include $ROOT/rtl/ctrl_cosim.spice

* Keeps P1 inside an instance, where the sequence check probes it
.subckt harness VDD CLK RST_N CMP_H CMP_L DRDY
Xctrl VDD 0 CLK RST_N 0 CMP_H CMP_L P_S P1 P2 P3 P4 UP DN PD_A C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 DRDY
+ ctrl
CP_S P_S 0 15f $ estimate, phase generator input and wire
CP1 P1 0 15f
CP2 P2 0 15f
CP3 P3 0 15f
CP4 P4 0 15f
CUP UP 0 15f
CDN DN 0 15f
.ends

VDD vdd 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 50u 0 50.002u {vdd})
RRST rst_src rst_n 200

* Decisions held at D = 0
VCMPH cmp_h_src 0 0
RCMPH cmp_h_src cmp_h 1k
VCMPL cmp_l_src 0 {vdd}
RCMPL cmp_l_src cmp_l 1k

Xadc vdd clk rst_n cmp_h cmp_l drdy harness
CLD drdy 0 10f

* TIME STEP
* The tight tolerance puts time points on the clock edges of the controller's input receiver.
.options reltol=1e-5
.tran 0.5u 1100u

.control
save v(vdd) v(clk) v(rst_n) v(drdy) v(xadc.p1)
run
.include $ROOT/benches/sequence_check.ctl
.endc
.end
