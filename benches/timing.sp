phase generator timing at 100 kHz

.param high={vdd}

* SUPPLIES
Vphases vdd_phases 0 {vdd}
Vstimulus vdd_stimulus 0 {vdd}

* CONTROLLER STIMULUS
* Phase order: S p1 p2(UP) p3 p4 p1 p2(DN) p3 p4 p1 p2(D=0) p3 p4 p1 S, one 10 us cycle each.
Vclk clk_source 0 pulse(0 {high} 0 1n 1n {5u-1n} 10u)
Vps ps_source 0 pwl(0 {high} 10u {high} 10.001u 0 140u 0 140.001u {high})
Vp1 p1_source 0 pwl(0 0 10u 0 10.001u {high} 20u {high} 20.001u 0
+ 50u 0 50.001u {high} 60u {high} 60.001u 0 90u 0 90.001u {high} 100u {high} 100.001u 0
+ 130u 0 130.001u {high} 140u {high} 140.001u 0)
Vp2 p2_source 0 pwl(0 0 20u 0 20.001u {high} 30u {high} 30.001u 0
+ 60u 0 60.001u {high} 70u {high} 70.001u 0 100u 0 100.001u {high} 110u {high} 110.001u 0)
Vp3 p3_source 0 pwl(0 0 30u 0 30.001u {high} 40u {high} 40.001u 0
+ 70u 0 70.001u {high} 80u {high} 80.001u 0 110u 0 110.001u {high} 120u {high} 120.001u 0)
Vp4 p4_source 0 pwl(0 0 40u 0 40.001u {high} 50u {high} 50.001u 0
+ 80u 0 80.001u {high} 90u {high} 90.001u 0 120u 0 120.001u {high} 130u {high} 130.001u 0)
Vup up_source 0 pwl(0 0 20u 0 20.001u {high} 60u {high} 60.001u 0)
Vdn dn_source 0 pwl(0 0 60u 0 60.001u {high} 100u {high} 100.001u 0)

* Sources drive through kit buffers for real edges. The phase lines take a second
* buffer, so they change one buffer delay after the CLK edge as a register would.
Xclk_buffer clk_source 0 0 vdd_stimulus vdd_stimulus clk sky130_fd_sc_hd__buf_2
Xps_buffer ps_source 0 0 vdd_stimulus vdd_stimulus ps_mid sky130_fd_sc_hd__buf_2
Xp1_buffer p1_source 0 0 vdd_stimulus vdd_stimulus p1_mid sky130_fd_sc_hd__buf_2
Xp2_buffer p2_source 0 0 vdd_stimulus vdd_stimulus p2_mid sky130_fd_sc_hd__buf_2
Xp3_buffer p3_source 0 0 vdd_stimulus vdd_stimulus p3_mid sky130_fd_sc_hd__buf_2
Xp4_buffer p4_source 0 0 vdd_stimulus vdd_stimulus p4_mid sky130_fd_sc_hd__buf_2
Xup_buffer up_source 0 0 vdd_stimulus vdd_stimulus up_mid sky130_fd_sc_hd__buf_2
Xdn_buffer dn_source 0 0 vdd_stimulus vdd_stimulus dn_mid sky130_fd_sc_hd__buf_2
Xps_register ps_mid 0 0 vdd_stimulus vdd_stimulus p_s sky130_fd_sc_hd__buf_2
Xp1_register p1_mid 0 0 vdd_stimulus vdd_stimulus p1 sky130_fd_sc_hd__buf_2
Xp2_register p2_mid 0 0 vdd_stimulus vdd_stimulus p2 sky130_fd_sc_hd__buf_2
Xp3_register p3_mid 0 0 vdd_stimulus vdd_stimulus p3 sky130_fd_sc_hd__buf_2
Xp4_register p4_mid 0 0 vdd_stimulus vdd_stimulus p4 sky130_fd_sc_hd__buf_2
Xup_register up_mid 0 0 vdd_stimulus vdd_stimulus up sky130_fd_sc_hd__buf_2
Xdn_register dn_mid 0 0 vdd_stimulus vdd_stimulus dn sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xdut vdd_phases 0 clk p_s p1 p2 p3 p4 up dn reset a_top_cm a_top_x b_top_cm b_top_x
+ h_top_cm h_top_x a_bot_out a_bot_cm a_bot_refp a_bot_refn b_bot_out b_bot_cm
+ h_bot_in h_bot_out strobe phases

* LOADS
* Estimate per drive: 20 fF of switch gate and local inverter plus 10 fF of wire.
Creset reset 0 30f
Ca_top_cm a_top_cm 0 30f
Ca_top_x a_top_x 0 30f
Cb_top_cm b_top_cm 0 30f
Cb_top_x b_top_x 0 30f
Ch_top_cm h_top_cm 0 30f
Ch_top_x h_top_x 0 30f
Ca_bot_out a_bot_out 0 30f
Ca_bot_cm a_bot_cm 0 30f
Ca_bot_refp a_bot_refp 0 30f
Ca_bot_refn a_bot_refn 0 30f
Cb_bot_out b_bot_out 0 30f
Cb_bot_cm b_bot_cm 0 30f
Ch_bot_in h_bot_in 0 30f
Ch_bot_out h_bot_out 0 30f
* Estimate: two comparators at 20 fF each plus 10 fF of wire
Cstrobe strobe 0 50f

* The slow ramps inside the cell need a tighter tolerance. At the default the 10 ns
* step can cut a gap by a third at some edges.
.option reltol=1e-4

.control
save v(clk) v(strobe) v(reset) v(a_top_cm) v(a_top_x) v(b_top_cm) v(b_top_x) v(h_top_cm)
+ v(h_top_x) v(a_bot_out) v(a_bot_cm) v(a_bot_refp) v(a_bot_refn) v(b_bot_out)
+ v(b_bot_cm) v(h_bot_in) v(h_bot_out) i(Vphases) v(vdd_phases)
tran 10n 147u

* SUPPLY CURRENT
* Twelve whole cycles p1 to p4 at the real 100 kHz clock
meas tran idd_mean avg i(Vphases) from=10u to=130u
meas tran vdd_level find v(vdd_phases) at=1u

* Every threshold is half of VDD.
let half = vdd_level/2
let npoint = length(time)
let t0 = time[0,npoint-2]
let t1 = time[1,npoint-1]

* EXPECTED LEVELS PER CYCLE
compose expected_reset      values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1
compose expected_a_top_cm   values 1 1 0 1 0 1 0 1 0 1 0 1 0 1 1
compose expected_a_top_x    values 0 0 1 0 1 0 1 0 1 0 1 0 1 0 0
compose expected_b_top_cm   values 1 1 0 0 0 1 0 0 0 1 0 0 0 1 1
compose expected_b_top_x    values 0 0 1 0 1 0 1 0 1 0 1 0 1 0 0
compose expected_h_top_cm   values 1 0 0 0 1 0 0 0 1 0 0 0 1 0 1
compose expected_h_top_x    values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose expected_a_bot_out  values 0 1 0 1 1 1 0 1 1 1 0 1 1 1 0
compose expected_a_bot_cm   values 1 0 0 0 0 0 0 0 0 0 1 0 0 0 1
compose expected_a_bot_refp values 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_a_bot_refn values 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0
compose expected_b_bot_out  values 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0
compose expected_b_bot_cm   values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1
compose expected_h_bot_in   values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1
compose expected_h_bot_out  values 0 1 0 1 1 1 0 1 1 1 0 1 1 1 0

* CROSSINGS
* For each drive, vectors over the time steps hold the interpolated crossing time
* where the drive rises or falls through half VDD, and zero elsewhere.
let drive_errors = 0
foreach drive reset a_top_cm a_top_x b_top_cm b_top_x h_top_cm h_top_x a_bot_out a_bot_cm a_bot_refp a_bot_refn b_bot_out b_bot_cm h_bot_in h_bot_out
  let wave = v($drive)
  let v0 = wave[0,npoint-2]
  let v1 = wave[1,npoint-1]
  let cross = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1e-12)
  let rise_$drive = (v0 lt half)*(v1 ge half)*cross
  let fall_$drive = (v0 ge half)*(v1 lt half)*cross
  let expected = expected_$drive
  let cycle = 0
  while cycle < 15
    let probe = (time ge (cycle*10u + 3u))*(time lt (cycle*10u + 3.05u))
    let level = mean(wave*probe)/mean(probe)
    let want = expected[cycle]
    if (level gt half) ne want
      let drive_errors = drive_errors + 1
    end
    let cycle = cycle + 1
  end
end

* EDGES
* Outgoing openings are falls and incoming closings are rises within 2 us of each
* CLK rising edge. A drive that stays on across an edge opens and closes again.
let nonoverlap_min = 1
let nonoverlap_max = 0
let top_lead_min = 1
let cm_lead_min = 1
let edge = 1
while edge < 15
  let start = edge*10u
  let inside = (t1 ge start)*(t1 lt start + 2u)
  let last_open = 0
  let first_close = 1
  let last_top_open = 0
  let first_bottom_open = 1
  let last_cm_open = 0
  let first_x_open = 1
  foreach drive reset a_top_cm a_top_x b_top_cm b_top_x h_top_cm h_top_x
    let last_open = max(last_open, vecmax(fall_$drive*inside))
    let last_top_open = max(last_top_open, vecmax(fall_$drive*inside))
    let closes = rise_$drive*inside
    let first_close = min(first_close, vecmin(closes + (closes eq 0)))
  end
  foreach drive a_top_cm b_top_cm h_top_cm
    let last_cm_open = max(last_cm_open, vecmax(fall_$drive*inside))
  end
  foreach drive reset a_top_x b_top_x h_top_x
    let opens = fall_$drive*inside
    let first_x_open = min(first_x_open, vecmin(opens + (opens eq 0)))
  end
  if last_cm_open > 0
    if first_x_open < 1
      let cm_lead_min = min(cm_lead_min, first_x_open - last_cm_open)
    end
  end
  foreach drive a_bot_out a_bot_cm a_bot_refp a_bot_refn b_bot_out b_bot_cm h_bot_in h_bot_out
    let last_open = max(last_open, vecmax(fall_$drive*inside))
    let opens = fall_$drive*inside
    let first_bottom_open = min(first_bottom_open, vecmin(opens + (opens eq 0)))
    let closes = rise_$drive*inside
    let first_close = min(first_close, vecmin(closes + (closes eq 0)))
  end
  let gap = first_close - last_open
  let nonoverlap_min = min(nonoverlap_min, gap)
  let nonoverlap_max = max(nonoverlap_max, gap)
  let lead = first_bottom_open - last_top_open
  let top_lead_min = min(top_lead_min, lead)
  let edge = edge + 1
end

* STROBE
* Each p1 must hold exactly one strobe, starting at its CLK falling edge.
let wave = v(strobe)
let v0 = wave[0,npoint-2]
let v1 = wave[1,npoint-1]
let cross = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1e-12)
let strobe_rise = (v0 lt half)*(v1 ge half)*cross
let strobe_fall = (v0 ge half)*(v1 lt half)*cross
let strobe_count = floor(mean(strobe_rise gt 0)*length(strobe_rise) + 0.5)
let strobe_min = 1
let strobe_max = 0
let strobe_misplaced = strobe_count
foreach falling 15u 55u 95u 135u
  let inside = (t1 ge $falling)*(t1 lt ($falling + 1u))
  let width = vecmax(strobe_fall*inside) - vecmax(strobe_rise*inside)
  let strobe_min = min(strobe_min, width)
  let strobe_max = max(strobe_max, width)
  let strobe_misplaced = strobe_misplaced - (vecmax(strobe_rise*inside) gt 0)
end

* FIGURES
let nonoverlap_min_ns = nonoverlap_min*1e9
let nonoverlap_max_ns = nonoverlap_max*1e9
let top_lead_min_ns = top_lead_min*1e9
let cm_lead_min_ns = cm_lead_min*1e9
let strobe_ns = strobe_min*1e9
let strobe_max_ns = strobe_max*1e9
let idd_ua = -idd_mean*1e6
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "top_lead_min_ns = $&top_lead_min_ns"
echo "cm_lead_min_ns = $&cm_lead_min_ns"
echo "strobe_ns = $&strobe_ns"
echo "strobe_max_ns = $&strobe_max_ns"
echo "strobe_count = $&strobe_count"
echo "strobe_misplaced = $&strobe_misplaced"
echo "drive_errors = $&drive_errors"
echo "idd_ua = $&idd_ua"
.endc
.end
