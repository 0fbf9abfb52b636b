Bias wake from power-down, and its current in power-down

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* PD_A
* High from the operating point to 20 us, then running to 150 us, high again to 170 us and
* running to the end. The second wake follows a power-down entered from running.
VPD PD_SOURCE 0 PWL(0 {vdd} 20u {vdd} 20.002u 0 150u 0 150.002u {vdd} 170u {vdd} 170.002u 0)
RPD PD_SOURCE PD_A 1k
CPD PD_A VSS 15f $ estimate, route from the controller

XBIAS VDD VSS PD_A IBIAS bias

* STAGE MIRROR
* The diode and the 26 units of the stage's tail and sink, drains at a level like theirs.
* The wake is judged on the copy in one unit, because the mirror's gates settle well after
* IBIAS itself.
VMEAS IBIAS LOAD 0
XMLOAD LOAD LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSINK SINK 0 0.9
VCOPY SINK COPY 0
XMU1 COPY LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU5 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU6 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU7 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU8 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU9 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU10 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU11 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU12 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU13 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU14 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU15 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU16 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU17 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU18 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU19 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU20 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU21 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU22 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU23 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU24 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU25 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU26 SINK LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLOAD LOAD VSS 0.3p $ estimate, route to the stage

.options method=gear
.tran 0.1u 300u
.save i(vmeas) i(vcopy) i(vdd) v(vdd) v(pd_a)

.control
run

* FINAL CURRENTS
* Both wakes are held to the mean of the last 10 us before the second power-down, so a bias
* that stays off after the second wake is not taken as settled.
* Gear integration keeps the currents of the sources from ringing from step to step, as
* they do under the trapezoidal rule.
meas tran final_first avg i(vcopy) from=140u to=150u
meas tran final_second avg i(vcopy) from=290u to=300u
meas tran iref avg i(vmeas) from=290u to=300u
meas tran idd_pd avg i(vdd) from=160u to=170u

* WAKE TIMES
* From the fall of PD_A to the last time the copy lies more than 2 % from its final value
let settle_signal = i(vcopy)
let pd_half = mean(v(vdd)) / 2
meas tran wake_first_start when v(pd_a)=pd_half fall=1
meas tran wake_second_start when v(pd_a)=pd_half fall=2
let settle_start = wake_first_start
let settle_stop = 150e-6
let settle_final = final_first
let settle_band = 0.02 * abs(final_first)
.include $ROOT/benches/settle_time.ctl
let wake_first_us = settle_time * 1e6
let settle_start = wake_second_start
let settle_stop = 300e-6
let settle_final = final_first
let settle_band = 0.02 * abs(final_first)
.include $ROOT/benches/settle_time.ctl
let wake_second_us = settle_time * 1e6

let wake_us = wake_first_us
if wake_second_us gt wake_us
  let wake_us = wake_second_us
end
let iref_na = iref * 1e9
let copy_na = final_second * 1e9
let idd_pd_na = -idd_pd * 1e9
echo "wake_first_us = $&wake_first_us"
echo "wake_second_us = $&wake_second_us"
echo "wake_us = $&wake_us"
echo "iref_na = $&iref_na"
echo "copy_na = $&copy_na"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
