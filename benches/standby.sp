Lodecyc supply current in power-down, routed controller on kit standard cells
.include $ROOT/lodecyc.spice
.include $ROOT/build/ctrl/ctrl_routed.spice

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
VCM cm_src 0 {vcm}
RREFP refp_src refp 100
RREFN refn_src refn 100
RCM cm_src cm 100

* CLOCK, RESET AND POWER-DOWN
* PD rises in bit 1 of the first conversion, after its strobe, and the clock runs on at
* 100 kHz. A strobe before power-down matters, because an operating point can leave the
* comparators' SR latches at their metastable point, where each draws about 0.8 uA at ss_cold.
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 10u 0 10.002u {vdd})
RRST rst_src rst_n 200
VPD pd_src 0 pwl(0 0 150.5u 0 150.502u {vdd})
RPD pd_src pd 200

* INPUT
VIN in_src 0 1.2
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

* TIME STEP
* Short steps across every CLK fall keep the PD synchroniser on its edge, and Gear integration
* keeps the current of VDD from ringing from step to step by far more than the nanoamperes
* measured here. The strobe and the CLK rises get no breakpoints, because the rows of the
* bench hold the latches at the rails and PD_A on its edge.
.include $ROOT/build/benches/fall_short_steps.spice
.options klu method=gear
.tran 0.5u 320u

.control
save i(VDD) i(VREFP) i(VREFN) i(VCM) v(vdd) v(xadc.pd_a) v(xadc.out) v(xadc.p_s) v(xadc.cmp_h) v(xadc.cmp_l)
run

* CURRENTS
* 100 us from 50 us after PD_A rises
let half = mean(v(vdd)) / 2
meas tran pd_a_rise when v(xadc.pd_a)=half rise=1
let window_start = pd_a_rise + 50e-6
let window_stop = window_start + 100e-6
meas tran idd avg i(VDD) from=$&window_start to=$&window_stop
meas tran irefp avg i(VREFP) from=$&window_start to=$&window_stop
meas tran irefn avg i(VREFN) from=$&window_start to=$&window_stop
meas tran track find v(xadc.p_s) at=$&window_stop
let idd_na = -idd * 1e9
let irefp_na = -irefp * 1e9
let irefn_na = irefn * 1e9
let pd_a_us = pd_a_rise * 1e6

* PD_A follows the second CLK rise after PD rises at 150.5 us, which is at 165 us.
let pd_a_late_ns = (pd_a_rise - 165e-6) * 1e9
let track_held = track gt half

* Comparator outputs between 10 and 90 % of the supply at the end of the window, each a
* latch left at its metastable point
meas tran level_h find v(xadc.cmp_h) at=$&window_stop
meas tran level_l find v(xadc.cmp_l) at=$&window_stop
let supply = 2 * half
let latches_unresolved = ((level_h gt 0.1 * supply) * (level_h lt 0.9 * supply)) + ((level_l gt 0.1 * supply) * (level_l lt 0.9 * supply))
echo "pd_a_us = $&pd_a_us"
echo "pd_a_late_ns = $&pd_a_late_ns"
echo "idd_na = $&idd_na"
echo "irefp_na = $&irefp_na"
echo "irefn_na = $&irefn_na"
echo "track_held = $&track_held"
echo "latches_unresolved = $&latches_unresolved"
.endc
.end
