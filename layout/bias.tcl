if {[info exists env(BIAS_GDS)]} {
    set gds_path $env(BIAS_GDS)
} else {
    set gds_path build/layout/bias.gds
}

snap internal
drc off

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Single via centered on (x, y), with both metals drawn around it
proc via {kind x y} {
    switch $kind {
        mcon {set size 0.17; set lower li; set upper m1; set lower_edge 0.0; set upper_edge 0.06}
        via1 {set size 0.26; set lower m1; set upper m2; set lower_edge 0.06; set upper_edge 0.06}
        via2 {set size 0.28; set lower m2; set upper m3; set lower_edge 0.06; set upper_edge 0.11}
        via3 {set size 0.32; set lower m3; set upper m4; set lower_edge 0.09; set upper_edge 0.09}
    }
    set half [expr {$size / 2.0}]
    set x1 [expr {$x - $half}]
    set y1 [expr {$y - $half}]
    set x2 [expr {$x + $half}]
    set y2 [expr {$y + $half}]
    rect $lower [expr {$x1 - $lower_edge}] [expr {$y1 - $lower_edge}] [expr {$x2 + $lower_edge}] [expr {$y2 + $lower_edge}]
    rect $upper [expr {$x1 - $upper_edge}] [expr {$y1 - $upper_edge}] [expr {$x2 + $upper_edge}] [expr {$y2 + $upper_edge}]
    rect $kind $x1 $y1 $x2 $y2
}

# Via stack from one metal to a higher one
proc stack {from to x y} {
    set order {li m1 m2 m3 m4}
    set names {mcon via1 via2 via3}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        via [lindex $names $i] $x $y
    }
}

proc label_net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# One cell for each device and parameter set, drawn by the kit's generator
proc device {spec args} {
    set type [lindex $spec 0]
    set params [dict merge [lrange $spec 1 end] {guard 0} $args]
    set params [dict merge [sky130::${type}_defaults] $params]
    set params [sky130::${type}_check $params]
    set name ${type}_[magic::get_gencell_hash $params]
    if {[lsearch [cellname list allcells] $name] < 0} {
        set here [cellname list self]
        load $name -silent
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        load $here
    }
    return $name
}

# Places a device cell with its origin (the gate center for a MOS) at (x, y)
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Tap ring along the box, with metal1 over it and contacts along every side
proc ring {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "substrate"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.5}]} {
        foreach y [list $y1 $y2] {rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]}
    }
    for {set y [expr {$y1 + 0.6}]} {$y < $y2 - 0.4} {set y [expr {$y + 1.5}]} {
        foreach x [list $x1 $x2] {rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]}
    }
}

# Metal1 column of a source or drain contact, stretched from y1 to y2
proc column {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# With one row of gate contacts left out, the generator centers the cell on
# the rest, so the gate center lies off the origin by half a contact row.
set n_shift 0.155
set p_shift 0.18

# FLOORPLAN
# Origin at the lower left corner; all values in um. The resistor string is
# at the bottom, the NMOS row above it, the PMOS row above that, and the two
# capacitors right of the rows.
set cell_top 34.0
set x_res 40.0
set y_res 10.0
set segments 20
set segment_pitch 0.83
set res_ring {1.5 0.5 78.5 19.5}
set y_n 24.0                     ;# center of the matched NMOS row
set n_ring {1.5 19.5 52.6 26.4}
set y_p 30.0
set p_ring {9.5 28.0 52.6 32.2}
set unit_x0 6.0
set unit_pitch 3.4
set x_start 37.0
set x_enable 35.35
set x_sense 41.5
set x_hold 45.5
set x_m3 14.2
set x_m4 19.6
set x_m5 25.0
set x_leak 40.0
set x_chold 71.0
set y_chold 26.5
set x_cstart 58.0
set y_cstart 25.5
set x_clamp_ib 47.2              ;# power-down devices right of both rows
set x_clamp_vn 48.8
set x_arm 42.4
set x_clamp_vp 44.6
set x_pd_inverter 50.6
set y_pd 22.9
set y_pd_b 21.0                  ;# PD_B on metal2 under the NMOS row
set y_ibias 27.55                ;# IBIAS on metal2 between the rows

# net lines of the two rows
set y_vp [expr {$y_n + 0.6}]
set y_vr [expr {$y_n - 0.6}]
set y_vn [expr {$y_n + 1.275}]   ;# gate contacts of the row, joined on metal1
set y_gate_p [expr {$y_p + 0.82}]

load bias -silent

# RESISTOR STRING
# 20 segments of 70 um in series, joined on alternate ends. The two free
# ends are on the left: VR on the top segment, VSS on the bottom one.
place [device {sky130_fd_pr__res_high_po_0p35 l 70} nx $segments] XR $x_res $y_res 90
for {set k 0} {$k < $segments} {incr k} {
    set y_seg($k) [expr {$y_res + ($k - ($segments - 1) / 2.0) * $segment_pitch}]
}
for {set k 0} {$k < $segments - 1} {incr k} {
    set y1 [expr {$y_seg($k) - 0.125}]
    set y2 [expr {$y_seg([expr {$k + 1}]) + 0.125}]
    if {$k % 2 == 0} {
        rect m1 [expr {$x_res + 36.0}] $y1 [expr {$x_res + 37.05}] $y2
    } else {
        rect m1 [expr {$x_res - 37.05}] $y1 [expr {$x_res - 36.0}] $y2
    }
}
ring substrate {*}$res_ring
set x_end [expr {$x_res - 36.5}]
rect m1 [lindex $res_ring 0] [expr {$y_seg(0) - 0.125}] $x_end [expr {$y_seg(0) + 0.125}]

# NMOS ROW
# Eight XM2 units and XM1 in the middle, gates joined over the row. The
# left half has its sources on the left and the right half is mirrored.
set unit [device {sky130_fd_pr__nfet_01v8 w 2 l 2 botc 0}]
set names {XM2A XM2B XM2C XM2D XM1 XM2E XM2F XM2G XM2H}
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$unit_x0 + $k * $unit_pitch}]
    place $unit [lindex $names $k] $x [expr {$y_n + $n_shift}]
    if {$k == 4} {
        # XM1: drain up to the gate line, source down to the ring
        column [expr {$x + 1.145}] [expr {$y_n + 0.9}] [expr {$y_n + 1.39}]
        column [expr {$x - 1.145}] [lindex $n_ring 1] [expr {$y_n - 0.9}]
        continue
    }
    set side [expr {$k < 4 ? -1 : 1}]
    set x_source [expr {$x + $side * 1.145}]
    set x_drain [expr {$x - $side * 1.145}]
    via via1 $x_source $y_vr
    via via1 $x_drain $y_vp
    if {$k == 0} {set vr_left $x_source; set vp_left $x_drain}
    if {$k == 8} {set vr_right $x_source}
}
set x_unit_left [expr {$unit_x0 - 0.98}]

# XMSTART: source to XMSTARTEN on its left, drain on the VP line, gate to START below
place [device {sky130_fd_pr__nfet_01v8 w 0.42 l 1 topc 0}] XMSTART $x_start [expr {$y_vp - $n_shift}]
via via1 [expr {$x_start + 0.645}] $y_vp
set x_vp_right [expr {$x_start + 0.645}]
via via1 $x_start $y_n

# XMSTARTEN: source up to the gate line (VN), drain to XMSTART, gate to PD_B below
place [device {sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 topc 0}] XMSTARTEN $x_enable [expr {$y_vp - $n_shift}]
column [expr {$x_enable - 0.22}] [expr {$y_vp + 0.1}] [expr {$y_n + 1.39}]
rect m1 [expr {$x_enable + 0.105}] [expr {$y_vp - 0.1}] [expr {$x_start - 0.53}] [expr {$y_vp + 0.1}]
set y_enable_gate [expr {$y_vp - 0.85}]
rect m1 [expr {$x_enable - 0.145}] $y_enable_gate [expr {$x_enable + 0.145}] [expr {$y_vp - 0.4}]
via via1 $x_enable $y_enable_gate

# XMSENSE: gate contact on the gate line, drain to START, source down to the ring
set y_sense [expr {$y_n + 0.79}]
place [device {sky130_fd_pr__nfet_01v8 w 0.42 l 4 botc 0}] XMSENSE $x_sense [expr {$y_sense + $n_shift}]
set x_sense_drain [expr {$x_sense - 2.145}]
via via1 $x_sense_drain $y_sense
column [expr {$x_sense + 2.145}] [lindex $n_ring 1] [expr {$y_sense - 0.1}]

# XMHOLD: drain up to the gate line, gate and source down to the ring
set y_hold [expr {$y_n - 1.0}]
place [device {sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 topc 0}] XMHOLD $x_hold [expr {$y_hold - $n_shift}]
column [expr {$x_hold + 0.22}] [expr {$y_hold + 1.9}] [expr {$y_n + 1.39}]
rect m1 [expr {$x_hold - 0.335}] [lindex $n_ring 1] [expr {$x_hold + 0.145}] [expr {$y_hold - 2.16}]
column [expr {$x_hold - 0.22}] [expr {$y_hold - 2.2}] [expr {$y_hold - 1.9}]

# row nets
rect m1 $x_unit_left [expr {$y_vn - 0.115}] [expr {$x_clamp_vn + 0.585}] [expr {$y_vn + 0.115}]
rect m2 [expr {$vr_left - 0.19}] [expr {$y_vr - 0.19}] [expr {$vr_right + 0.19}] [expr {$y_vr + 0.19}]
rect m2 [expr {$vp_left - 0.19}] [expr {$y_vp - 0.19}] [expr {$x_vp_right + 0.19}] [expr {$y_vp + 0.19}]
ring substrate {*}$n_ring

# VR down to the resistor string
via via1 $x_end $y_seg([expr {$segments - 1}])
rect m2 [expr {$x_end - 0.19}] $y_seg([expr {$segments - 1}]) [expr {$x_end + 0.19}] [expr {$y_vr + 0.19}]
rect m2 [expr {$x_end - 0.19}] [expr {$y_vr - 0.19}] $vr_left [expr {$y_vr + 0.19}]

# START from the XMSTART gate to the XMSENSE drain and up on metal3
set x_start_up [expr {$x_leak + 0.645}]
rect m2 [expr {$x_start - 0.19}] [expr {$y_n - 0.19}] [expr {$x_start_up + 0.2}] [expr {$y_n + 0.19}]
rect m2 [expr {$x_sense_drain - 0.19}] [expr {$y_n - 0.19}] [expr {$x_sense_drain + 0.19}] [expr {$y_sense + 0.19}]
stack m2 m3 $x_start_up $y_n

# PMOS ROW
# XM3, XM4 and XM5 side by side with their gates joined over the row, and
# XMLEAK at the right end of the same well.
set mirror [device {sky130_fd_pr__pfet_01v8 w 1 l 4 botc 0}]
foreach {name x} [list XM3 $x_m3 XM4 $x_m4 XM5 $x_m5] {
    place $mirror $name $x [expr {$y_p + $p_shift}]
    column [expr {$x - 2.145}] [lindex $p_ring 1] [expr {$y_p - 0.4}]
}
rect m1 [expr {$x_m3 - 1.98}] [expr {$y_gate_p - 0.115}] [expr {$x_m5 + 1.98}] [expr {$y_gate_p + 0.115}]
column [expr {$x_m4 + 2.145}] [expr {$y_p + 0.4}] [expr {$y_gate_p + 0.115}]
via via1 [expr {$x_m3 + 2.145}] $y_p
via via1 [expr {$x_m5 + 2.145}] $y_p

# XMLEAK: gate and source on the ring, drain to START
place [device {sky130_fd_pr__pfet_01v8_hvt w 0.42 l 1 topc 0}] XMLEAK $x_leak [expr {$y_p - $p_shift}]
rect m1 [expr {$x_leak - 0.76}] [lindex $p_ring 1] [expr {$x_leak + 0.48}] [expr {$y_p - 0.415}]
column [expr {$x_leak - 0.645}] [expr {$y_p - 0.5}] [expr {$y_p - 0.1}]
stack m1 m3 $x_start_up $y_p
ring well {*}$p_ring

# VN from the XM3 drain down to the gate line of the NMOS row
set x_vn [expr {$x_m3 + 2.145}]
via via1 $x_vn $y_vn
rect m2 [expr {$x_vn - 0.19}] $y_vn [expr {$x_vn + 0.19}] $y_p

# VP from the NMOS row up to the PMOS gates
rect m2 [expr {$x_m4 - 0.19}] $y_vp [expr {$x_m4 + 0.19}] $y_gate_p
via via1 $x_m4 $y_gate_p

# START on metal3 from the NMOS row to XMLEAK
rect m3 [expr {$x_start_up - 0.25}] $y_n [expr {$x_start_up + 0.25}] $y_p

# CAPACITORS
# Bottom plates (metal3) on VDD, top plates on metal4.
place [device {sky130_fd_pr__cap_mim_m3_1} w 10 l 10] XCHOLD $x_chold $y_chold
place [device {sky130_fd_pr__cap_mim_m3_1} w 5 l 5] XCSTART $x_cstart $y_cstart
rect m3 [expr {$x_cstart + 3.0}] [expr {$y_cstart - 1.5}] [expr {$x_chold - 5.5}] [expr {$y_cstart + 1.5}]

# START to the XCSTART top plate
set y_start_m4 27.0
stack m3 m4 $x_start_up $y_start_m4
rect m4 [expr {$x_start_up - 0.25}] [expr {$y_start_m4 - 0.25}] [expr {$x_cstart - 2.5}] [expr {$y_start_m4 + 0.25}]

# VP to the XCHOLD top plate, above the capacitors
set y_vp_m4 32.9
set x_vp_down [expr {$x_chold - 1.0}]
stack m2 m4 $x_m4 $y_gate_p
rect m4 [expr {$x_m4 - 0.25}] $y_gate_p [expr {$x_m4 + 0.25}] [expr {$y_vp_m4 + 0.4}]
rect m4 [expr {$x_m4 - 0.25}] [expr {$y_vp_m4 - 0.4}] [expr {$x_vp_down + 0.5}] [expr {$y_vp_m4 + 0.4}]
rect m4 [expr {$x_vp_down - 0.5}] [expr {$y_chold + 4.5}] [expr {$x_vp_down + 0.5}] [expr {$y_vp_m4 + 0.4}]

# POWER-DOWN
# NMOS clamps and the inverter's NMOS at the right end of the NMOS row, gates on PD_A
# above them, sources down to the ring and drains up on metal2.
set clamp_n [device {sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 botc 0}]
foreach {name x} [list XMCLAMPIB $x_clamp_ib XMCLAMPVN $x_clamp_vn XMPDINVN $x_pd_inverter] {
    place $clamp_n $name $x [expr {$y_pd + $n_shift}]
}
set x_pd_a [expr {$x_pd_inverter + 1.0}]
set x_pd_b [expr {$x_pd_inverter - 0.395}]
set y_pd_gate [expr {$y_pd + 0.485}]
rect m1 [expr {$x_clamp_ib - 0.25}] [expr {$y_pd_gate - 0.115}] [expr {$x_pd_a + 0.19}] [expr {$y_pd_gate + 0.115}]
foreach x [list [expr {$x_clamp_ib + 0.395}] [expr {$x_clamp_vn - 0.395}] [expr {$x_pd_inverter + 0.395}]] {
    column $x [lindex $n_ring 1] [expr {$y_pd - 0.1}]
}

# XMCLAMPIB drain: IBIAS between the rows, over from the XM5 drain
set x_ibias [expr {$x_m5 + 2.145}]
set x_ibias_clamp [expr {$x_clamp_ib - 0.395}]
via via1 $x_ibias_clamp $y_pd
rect m2 [expr {$x_ibias_clamp - 0.19}] $y_pd [expr {$x_ibias_clamp + 0.19}] [expr {$y_ibias + 0.19}]
rect m2 [expr {$x_ibias - 0.19}] [expr {$y_ibias - 0.19}] [expr {$x_ibias_clamp + 0.19}] [expr {$y_ibias + 0.19}]

# XMCLAMPVN drain: up to the gate line (VN)
set x_vn_clamp [expr {$x_clamp_vn + 0.395}]
via via1 $x_vn_clamp $y_pd
rect m2 [expr {$x_vn_clamp - 0.19}] $y_pd [expr {$x_vn_clamp + 0.19}] $y_vn
via via1 $x_vn_clamp $y_vn

# PMOS clamps and the inverter's PMOS at the right end of the well
place [device {sky130_fd_pr__pfet_01v8_hvt w 0.42 l 1 botc 0}] XMARM $x_arm [expr {$y_p + $p_shift}]
set clamp_p [device {sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 botc 0}]
place $clamp_p XMCLAMPVP $x_clamp_vp [expr {$y_p + $p_shift}]
place [device {sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 topc 0}] XMPDINVP $x_pd_inverter [expr {$y_p - $p_shift}]
column [expr {$x_arm + 0.645}] [lindex $p_ring 1] [expr {$y_p - 0.1}]
column [expr {$x_clamp_vp - 0.395}] [lindex $p_ring 1] [expr {$y_p - 0.1}]
column [expr {$x_pd_inverter + 0.395}] [expr {$y_p + 0.1}] [lindex $p_ring 3]

# XMARM drain to START at the XMLEAK drain
rect m1 [expr {$x_leak + 0.645}] [expr {$y_p - 0.1}] [expr {$x_arm - 0.645}] [expr {$y_p + 0.1}]

# XMCLAMPVP drain up to VP on metal4
set x_vp_clamp [expr {$x_clamp_vp + 0.395}]
via via1 $x_vp_clamp $y_p
rect m2 [expr {$x_vp_clamp - 0.19}] $y_p [expr {$x_vp_clamp + 0.19}] $y_vp_m4
stack m2 m4 $x_vp_clamp $y_vp_m4

# PD_B: gates of XMARM and XMCLAMPVP, inverter drains, and XMSTARTEN under the NMOS row
set y_pd_b_gate [expr {$y_p + 0.53}]
rect m1 [expr {$x_arm - 0.5}] [expr {$y_pd_b_gate - 0.115}] [expr {$x_pd_b + 0.115}] [expr {$y_pd_b_gate + 0.115}]
column $x_pd_b $y_p $y_pd_b_gate
via via1 $x_pd_b $y_p
via via1 $x_pd_b $y_pd
rect m2 [expr {$x_pd_b - 0.19}] [expr {$y_pd_b - 0.19}] [expr {$x_pd_b + 0.19}] $y_p
rect m2 [expr {$x_enable - 0.19}] [expr {$y_pd_b - 0.19}] [expr {$x_pd_b + 0.19}] [expr {$y_pd_b + 0.19}]
rect m2 [expr {$x_enable - 0.19}] [expr {$y_pd_b - 0.19}] [expr {$x_enable + 0.19}] $y_enable_gate

# PD_A: inverter gates
set y_pd_a_gate [expr {$y_p - 0.53}]
rect m1 $x_pd_inverter [expr {$y_pd_a_gate - 0.115}] [expr {$x_pd_a + 0.19}] [expr {$y_pd_a_gate + 0.115}]
via via1 $x_pd_a $y_pd_gate
via via1 $x_pd_a $y_pd_a_gate
rect m2 [expr {$x_pd_a - 0.19}] $y_pd_gate [expr {$x_pd_a + 0.19}] $cell_top

# SUPPLIES AND PINS
# VDD from the well ring to both bottom plates on metal3
set x_vdd_tie [lindex $p_ring 2]
stack m1 m3 $x_vdd_tie $y_p
rect m3 [expr {$x_vdd_tie - 0.25}] [expr {$y_p - 0.25}] [expr {$x_chold - 5.0}] [expr {$y_p + 0.25}]
rect m3 [expr {$x_vdd_tie - 0.5}] $y_p [expr {$x_vdd_tie + 0.5}] $cell_top
label_net VDD m3 [expr {$x_vdd_tie - 0.5}] [expr {$cell_top - 0.6}] [expr {$x_vdd_tie + 0.5}] $cell_top

# VSS from the left side of the NMOS ring
set y_vss 22.5
stack m1 m2 [lindex $n_ring 0] $y_vss
rect m2 0 [expr {$y_vss - 0.25}] [lindex $n_ring 0] [expr {$y_vss + 0.25}]
label_net VSS m2 0 [expr {$y_vss - 0.25}] 0.6 [expr {$y_vss + 0.25}]

# IBIAS from the XM5 drain to the top edge
rect m2 [expr {$x_ibias - 0.19}] [expr {$y_ibias - 0.19}] [expr {$x_ibias + 0.19}] $cell_top
label_net IBIAS m2 [expr {$x_ibias - 0.19}] [expr {$cell_top - 0.6}] [expr {$x_ibias + 0.19}] $cell_top

# PD_A from the inverter to the top edge
label_net PD_A m2 [expr {$x_pd_a - 0.19}] [expr {$cell_top - 0.6}] [expr {$x_pd_a + 0.19}] $cell_top

# inner nets
label_net VN m1 8.0 [expr {$y_vn - 0.115}] 8.5 [expr {$y_vn + 0.115}]
label_net VP m2 [expr {$x_m4 - 0.19}] 27.0 [expr {$x_m4 + 0.19}] 27.5
label_net PD_B m2 [expr {$x_pd_b - 0.19}] 27.0 [expr {$x_pd_b + 0.19}] 27.5
label_net START m3 [expr {$x_start_up - 0.25}] 25.5 [expr {$x_start_up + 0.25}] 26.0

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "wrote $gds_path"
quit -noprompt
