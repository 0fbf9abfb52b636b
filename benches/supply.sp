Lodecyc supply current over one conversion at 2 kS/s, controller on kit standard cells
.include $ROOT/lodecyc.spice
.include $ROOT/build/ctrl/ctrl_gates.spice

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
* At VCM every decision is 0, so the replica below sees the same decisions as the converter.
VIN in_src 0 {vcm}
RIN in_src in 1k

* CONVERTER
Xadc vdd 0 in refp refn cm clk rst_n pd c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 drdy lodecyc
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

* CONTROLLER REPLICA
* A second controller on its own supply gives the controller's share of the current.
VDDR vddr 0 {vdd}
VCMPH rcmph 0 0
VCMPL rcmpl 0 {vdd}
Xreplica vddr 0 clk rst_n pd rcmph rcmpl rps rp1 rp2 rp3 rp4 rup rdn rpda
+ r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 rdrdy ctrl
CRPS rps 0 15f $ estimate, phase generator input and wire
CRP1 rp1 0 15f
CRP2 rp2 0 15f
CRP3 rp3 0 15f
CRP4 rp4 0 15f
CRUP rup 0 15f
CRDN rdn 0 15f
CRPDA rpda 0 15f $ estimate, PD_A to the bias, stage and ladder
CR9 r9 0 10f
CR8 r8 0 10f
CR7 r7 0 10f
CR6 r6 0 10f
CR5 r5 0 10f
CR4 r4 0 10f
CR3 r3 0 10f
CR2 r2 0 10f
CR1 r1 0 10f
CR0 r0 0 10f
CRD rdrdy 0 10f

* TIME STEP
* Breakpoints every 4 ns through each strobe keep a rejected step from resetting a decided
* StrongARM latch (scripts/strobe_steps.py). They follow the strobe times of the sequence
* that the check below holds.
.include $ROOT/build/benches/strobe_steps_fine.spice

* Short steps across every CLK rise keep the controller's flip-flops from losing a new state.
.include $ROOT/build/benches/rise_steps.spice

.options klu
.tran 0.5u 560u

.control
save i(VDD) i(VDDR) v(c9)
save v(vdd) v(clk) v(rst_n) v(pd) v(drdy) v(xadc.p1)
run
.include $ROOT/benches/sequence_check.ctl
meas tran idd_total avg i(VDD) from=55u to=555u
meas tran idd_replica avg i(VDDR) from=55u to=555u
meas tran code_msb find v(c9) at=558u
let idd_ua = -idd_total * 1e6
let idd_ctrl_ua = -idd_replica * 1e6
let idd_analog_ua = idd_ua - idd_ctrl_ua
echo "idd_ua = $&idd_ua"
echo "idd_ctrl_ua = $&idd_ctrl_ua"
echo "idd_analog_ua = $&idd_analog_ua"
.endc
.end
