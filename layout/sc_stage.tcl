# SWITCH SIZES
# Pass devices, then the local inverter that makes OFF from ON. They must equal
# the sizes of sc_stage_switch in cells/sc_stage.spice, which LVS compares.
set switch_nmos {sky130_fd_pr__nfet_01v8_lvt w 0.5 l 0.15}
set switch_pmos {sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35}
set inverter_nmos {sky130_fd_pr__nfet_01v8 w 0.42 l 0.15}
set inverter_pmos {sky130_fd_pr__pfet_01v8 w 0.42 l 0.15}
set shunt_nmos {sky130_fd_pr__nfet_01v8 w 0.42 l 0.15}

if {[info exists env(SC_STAGE_GDS)]} {
    set gds_path $env(SC_STAGE_GDS)
} else {
    set gds_path build/layout/sc_stage.gds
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
        via4 {set size 1.18; set lower m4; set upper m5; set lower_edge 0.0; set upper_edge 0.21}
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
    set order {li m1 m2 m3 m4 m5}
    set names {mcon via1 via2 via3 via4}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        via [lindex $names $i] $x $y
    }
}

proc label_port {name layer x1 y1 x2 y2} {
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

proc param {spec key} {
    return [dict get [lrange $spec 1 end] $key]
}

# SWITCH CELL
# The plate rail runs left of the pass devices and the far rail right of them.
# The inverter is flipped so that its drain faces the pass devices.
set pass_n_w [param $switch_nmos w]
set pass_p_w [param $switch_pmos w]
set gate_n [expr {max($pass_n_w, [param $inverter_nmos w]) / 2.0 + 0.275}]
set gate_p_pass [expr {$pass_p_w / 2.0 + 0.32}]
set gate_p [expr {max($pass_p_w, [param $inverter_pmos w]) / 2.0 + 0.32}]
set gate_pi [expr {[param $inverter_pmos w] / 2.0 + 0.32}]
set gate_ni [expr {[param $inverter_nmos w] / 2.0 + 0.275}]
set contact_n [expr {[param $switch_nmos l] / 2.0 + 0.145}]
set contact_p [expr {[param $switch_pmos l] / 2.0 + 0.145}]
set contact_i [expr {[param $inverter_nmos l] / 2.0 + 0.145}]

set x_pass 2.0
set x_inv [expr {$x_pass + 4.2}]
set y_n [expr {max(2.5, 1.975 + $gate_n)}]
set ring_n_top [expr {$y_n + $gate_n + 1.0}]
set ring_p_bottom [expr {$ring_n_top + 1.2}]
set y_p [expr {$ring_p_bottom + 1.0 + $gate_p}]
set ring_p_top [expr {$y_p + $gate_p + 1.2}]
set switch_pitch 7.5
set rail_plate [expr {$x_pass - 1.2}]
set rail_far [expr {$x_pass + 1.2}]

proc switch_cell {} {
    global switch_nmos switch_pmos inverter_nmos inverter_pmos
    global x_pass x_inv y_n y_p gate_n gate_p_pass gate_pi gate_ni contact_n contact_p contact_i
    global ring_n_top ring_p_top rail_plate rail_far
    set here [cellname list self]
    load sc_stage_switch -silent
    place [device $switch_nmos] XMN $x_pass $y_n
    place [device $switch_pmos] XMP $x_pass $y_p
    place [device $inverter_nmos] XMINVN $x_inv $y_n h
    place [device $inverter_pmos] XMINVP $x_inv $y_p h
    set half_n [expr {min(0.25, [param $switch_nmos w] / 2.0)}]
    set half_p [expr {min(0.25, [param $switch_pmos w] / 2.0)}]

    # plate and far rails
    foreach {side rail} [list -1 $rail_plate 1 $rail_far] {
        set outer [expr {$rail + $side * 0.25}]
        rect m1 [expr {min($outer, $x_pass + $side * ($contact_n - 0.115))}] [expr {$y_n - $half_n}] \
            [expr {max($outer, $x_pass + $side * ($contact_n - 0.115))}] [expr {$y_n + $half_n}]
        rect m1 [expr {min($outer, $x_pass + $side * ($contact_p - 0.115))}] [expr {$y_p - $half_p}] \
            [expr {max($outer, $x_pass + $side * ($contact_p - 0.115))}] [expr {$y_p + $half_p}]
        rect m2 [expr {$rail - 0.25}] [expr {$y_n - 0.25}] [expr {$rail + 0.25}] [expr {$y_p + 0.25}]
        via via1 $rail $y_n
        via via1 $rail $y_p
    }

    # ON: pass NMOS gate, inverter gates, and down to the cell edge
    set bar_top [expr {$y_n - $gate_n}]
    rect m1 [expr {$x_pass - 0.145}] [expr {$bar_top - 0.3}] [expr {$x_inv + 0.145}] $bar_top
    rect m1 [expr {$x_inv - 0.115}] [expr {$bar_top - 0.3}] [expr {$x_inv + 0.115}] [expr {$y_n - $gate_ni + 0.115}]
    rect m1 [expr {$x_pass - 0.15}] 0 [expr {$x_pass + 0.15}] $bar_top
    rect m1 [expr {$x_inv - 0.115}] [expr {$y_n + $gate_ni - 0.115}] [expr {$x_inv + 0.115}] [expr {$y_p - $gate_pi + 0.115}]

    # OFF: inverter drains joined on m2, then over the PMOS row to the pass PMOS gate
    set x_off [expr {$x_inv - 0.49}]
    rect m1 $x_off [expr {$y_n - 0.19}] [expr {$x_inv - $contact_i + 0.1}] [expr {$y_n + 0.19}]
    rect m1 $x_off [expr {$y_p - 0.19}] [expr {$x_inv - $contact_i + 0.1}] [expr {$y_p + 0.19}]
    via via1 $x_off $y_n
    via via1 $x_off $y_p
    set y_off [expr {$y_p + $gate_p_pass}]
    via via1 $x_off $y_off
    rect m2 [expr {$x_off - 0.2}] [expr {$y_n - 0.19}] [expr {$x_off + 0.2}] [expr {$y_off + 0.19}]
    rect m1 [expr {$x_pass - 0.16}] [expr {$y_off - 0.115}] $x_off [expr {$y_off + 0.115}]

    # inverter sources to the tap rings on li
    set x_tap [expr {$x_inv + $contact_i + 0.255}]
    rect li [expr {$x_inv + $contact_i - 0.085}] [expr {$y_n - 0.2}] [expr {$x_tap + 0.27}] [expr {$y_n + 0.2}]
    rect li $x_tap 0.415 [expr {$x_tap + 0.27}] [expr {$y_n + 0.2}]
    rect li [expr {$x_inv + $contact_i - 0.085}] [expr {$y_p - 0.2}] [expr {$x_tap + 0.27}] [expr {$y_p + 0.2}]
    rect li $x_tap [expr {$y_p - 0.2}] [expr {$x_tap + 0.27}] [expr {$ring_p_top + 0.085}]

    # unused gate contacts grown to the minimum metal area
    set y_pad [expr {$y_n + [param $switch_nmos w] / 2.0 + 0.275}]
    rect m1 [expr {$x_pass - 0.145}] [expr {$y_pad - 0.115}] [expr {$x_pass + 0.145}] [expr {$y_pad + 0.175}]
    set y_pad [expr {$y_p - $gate_p_pass}]
    rect m1 [expr {$x_pass - 0.155}] [expr {$y_pad - 0.155}] [expr {$x_pass + 0.155}] [expr {$y_pad + 0.115}]
    set y_pad [expr {$y_p + $gate_pi}]
    rect m1 [expr {$x_inv - 0.145}] [expr {$y_pad - 0.115}] [expr {$x_inv + 0.145}] [expr {$y_pad + 0.175}]
    load $here
}

# FLOORPLAN
# Origin at the lower left corner; all values in um.
set cell_width 150.0
set array_left 24.0
set array_bottom 34.0
set unit 15.8
set unit_half_x 8.83             ;# metal3 of a unit, bottom-plate contact included
set unit_half_y 8.1
set top_metal_right 6.975
set strip_left 8.33
set column_pitch [expr {2 * $unit_half_x + 4.0}]
set row_gaps {4.0 19.4 9.6}      ;# above rows 0, 1 and 2 (metal3 to metal3)

for {set column 0} {$column < 5} {incr column} {
    set cx($column) [expr {$array_left + $unit_half_x + $column * $column_pitch}]
}
set cy(0) [expr {$array_bottom + $unit_half_y}]
for {set row 1} {$row < 4} {incr row} {
    set cy($row) [expr {$cy([expr {$row - 1}]) + 2 * $unit_half_y + [lindex $row_gaps [expr {$row - 1}]]}]
}
set array_right [expr {$cx(4) + $unit_half_x}]
set array_top [expr {$cy(3) + $unit_half_y}]

# Inner units: name, column, row
set inner {XCA1 1 2 XCB1 2 2 XCH1 3 2 XCH2 1 1 XCB2 2 1 XCA2 3 1}

# SWITCH ROW
set row_bottom 10.0
set top_section 6.0
set bottom_section 68.74
set top_count 8
set switch_count 16
# Top-plate switches from the X end; the two halves of the reset switch last, next to
# the bottom-plate switches.
set switches {
    XSATCM 0 A_TOP_CM   XSATX 1 A_TOP_X    XSBTX 2 B_TOP_X    XSBTCM 3 B_TOP_CM
    XSHTCM 4 H_TOP_CM   XSHTX 5 H_TOP_X    XSRESET 6 RESET    XSRESETFAR 7 RESET
    XSHBIN 8 H_BOT_IN   XSHBOUT 9 H_BOT_OUT XSBBOUT 10 B_BOT_OUT XSBBCM 11 B_BOT_CM
    XSABOUT 12 A_BOT_OUT XSABCM 13 A_BOT_CM XSABRP 14 A_BOT_REFP XSABRN 15 A_BOT_REFN
}
proc slice_x {index} {
    global top_section bottom_section switch_pitch top_count
    if {$index < $top_count} {
        return [expr {$top_section + $index * $switch_pitch}]
    }
    return [expr {$bottom_section + ($index - $top_count) * $switch_pitch}]
}
proc plate_x {index} {global rail_plate; return [expr {[slice_x $index] + $rail_plate}]}
proc far_x {index} {global rail_far; return [expr {[slice_x $index] + $rail_far}]}

# Horizontal nets below and above the row
set out_bus {4.0 5.0}
set vcm_bus {6.5 7.5}
set x_bus {23.0 24.0}
set bottom_lane(A_BOT) {24.0 25.2}
set bottom_lane(B_BOT) {26.4 27.6}
set bottom_lane(H_BOT) {28.8 30.0}
set top_turn(A_TOP) {26.0 27.2}
set top_turn(B_TOP) {28.4 29.6}
set top_turn(H_TOP) {30.8 32.0}
set top_down(A_TOP) 9.8          ;# left edge of each top-plate lane on its way down
set top_down(B_TOP) 13.8
set top_down(H_TOP) 17.8
set lane_width 1.2

# Top-plate channel between rows 1 and 2, from the metal3 edge of row 1
set top_channel [expr {$cy(1) + $unit_half_y}]
set fence_inner 1.2
set fence_outer 2.2
set lower_pad [list [expr {$top_channel + 2.8}] [expr {$top_channel + 5.0}]]
set top_lane(H_TOP) [list [expr {$top_channel + 5.6}] [expr {$top_channel + 6.8}]]
set shield_2 [list [expr {$top_channel + 7.4}] [expr {$top_channel + 8.2}]]
set top_lane(B_TOP) [list [expr {$top_channel + 8.8}] [expr {$top_channel + 10.0}]]
set shield_1 [list [expr {$top_channel + 10.6}] [expr {$top_channel + 11.4}]]
set top_lane(A_TOP) [list [expr {$top_channel + 12.0}] [expr {$top_channel + 13.2}]]
set upper_pad [list [expr {$top_channel + 13.8}] [expr {$top_channel + 16.0}]]

# Bottom-plate channel between rows 2 and 3, for the units of row 2
set bottom_channel [expr {$cy(2) + $unit_half_y}]
set upper_bottom(H_BOT) [list [expr {$bottom_channel + 2.6}] [expr {$bottom_channel + 3.6}]]
set upper_bottom(B_BOT) [list [expr {$bottom_channel + 4.6}] [expr {$bottom_channel + 5.6}]]
set upper_bottom(A_BOT) [list [expr {$bottom_channel + 6.6}] [expr {$bottom_channel + 7.6}]]
# VSS shields on each side of B_BOT, named by the lane below them
set upper_shield(H_BOT) [list [expr {$bottom_channel + 3.9}] [expr {$bottom_channel + 4.3}]]
set upper_shield(B_BOT) [list [expr {$bottom_channel + 5.9}] [expr {$bottom_channel + 6.3}]]
set lower_shield(A_BOT) {25.5 26.1}
set lower_shield(B_BOT) {27.9 28.5}
set shield_down(H_BOT) [expr {$array_right + 4.2}]
set shield_down(B_BOT) [expr {$array_right + 6.4}]
set right_down(H_BOT) [expr {$array_right + 2.7}]
set right_down(B_BOT) [expr {$array_right + 4.9}]
set right_down(A_BOT) [expr {$array_right + 7.1}]
set out_down [expr {$array_right + 10.7}]
set vss_trunk [list [expr {$cell_width - 5.0}] [expr {$cell_width - 2.0}]]
set vdd_trunk {4.2 5.0}
set x_column {1.0 2.0}
set vcm_column {3.0 4.0}

proc lo {pair} {return [lindex $pair 0]}
proc hi {pair} {return [lindex $pair 1]}
proc mid {pair} {return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]}

# CAPACITOR ARRAY
proc array_units {} {
    global cx cy inner unit unit_half_x unit_half_y top_metal_right strip_left
    set cap [device {sky130_fd_pr__cap_mim_m3_1} w $unit l $unit]
    set dummy 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set name ""
            foreach {unit_name c r} $inner {
                if {$c == $column && $r == $row} {set name $unit_name}
            }
            if {$name eq ""} {
                incr dummy
                place $cap XCD$dummy $cx($column) $cy($row)
                # dummy: top plate tied to its own bottom-plate contact
                rect m4 [expr {$cx($column) + $top_metal_right - 0.1}] [expr {$cy($row) - 7.7}] \
                    [expr {$cx($column) + $strip_left + 0.1}] [expr {$cy($row) + 7.7}]
            } else {
                place $cap $name $cx($column) $cy($row)
            }
        }
    }
}

# VSS fence (metal3 and metal4) around each inner unit, shared in the gaps between units
proc array_fences {} {
    global cx cy inner unit_half_x unit_half_y fence_inner fence_outer
    foreach {name column row} $inner {
        set x1 [expr {$cx($column) - $unit_half_x}]
        set x2 [expr {$cx($column) + $unit_half_x}]
        set y1 [expr {$cy($row) - $unit_half_y}]
        set y2 [expr {$cy($row) + $unit_half_y}]
        foreach layer {m3 m4} {
            rect $layer [expr {$x1 - $fence_outer}] [expr {$y1 - $fence_outer}] [expr {$x2 + $fence_outer}] [expr {$y1 - $fence_inner}]
            rect $layer [expr {$x1 - $fence_outer}] [expr {$y2 + $fence_inner}] [expr {$x2 + $fence_outer}] [expr {$y2 + $fence_outer}]
            rect $layer [expr {$x1 - $fence_outer}] [expr {$y1 - $fence_outer}] [expr {$x1 - $fence_inner}] [expr {$y2 + $fence_outer}]
            rect $layer [expr {$x2 + $fence_inner}] [expr {$y1 - $fence_outer}] [expr {$x2 + $fence_outer}] [expr {$y2 + $fence_outer}]
        }
        # the two fence metals joined at the corners
        foreach x [list [expr {$x1 - 1.7}] [expr {$x2 + 1.7}]] {
            foreach y [list [expr {$y1 - 1.7}] [expr {$y2 + 1.7}]] {
                via via3 $x $y
            }
        }
    }
    # fences tied to the neighbouring dummies on metal3
    foreach {x1 x2} [list [expr {$cx(0) + $unit_half_x - 0.5}] [expr {$cx(1) - $unit_half_x - 1.5}] \
                         [expr {$cx(3) + $unit_half_x + 1.5}] [expr {$cx(4) - $unit_half_x + 0.5}]] {
        foreach row {1 2} {
            rect m3 $x1 [expr {$cy($row) - 1.0}] $x2 [expr {$cy($row) + 1.0}]
        }
    }
    foreach column {1 2 3} {
        rect m3 [expr {$cx($column) - 5.0}] [expr {$cy(0) + $unit_half_y - 0.5}] \
            [expr {$cx($column) - 3.0}] [expr {$cy(1) - $unit_half_y - 1.5}]
    }
}

# TOP-PLATE ROUTING
# Each top plate leaves its unit on metal4 into the channel between rows 1 and 2.
# Units whose lane lies beyond another lane cross it on a metal5 bridge.
proc top_plate_routing {} {
    global cx cy unit_half_x unit_half_y top_channel fence_inner fence_outer
    global top_lane lower_pad upper_pad shield_1 shield_2 top_down top_turn lane_width
    set s0 [list [expr {$cy(2) - $unit_half_y - $fence_outer}] [expr {$cy(2) - $unit_half_y - $fence_inner}]]
    set s3 [list [expr {$top_channel + $fence_inner}] [expr {$top_channel + $fence_outer}]]
    set upper_plate [expr {$cy(2) - 7.6}]
    set lower_plate [expr {$cy(1) + 7.6}]

    # stubs into the channel, straight to a lane or to a bridge pad
    set a1 [expr {$cx(1) - 3.0}]
    set h2 [expr {$cx(1) - 3.0}]
    set b [expr {$cx(2) - 3.0}]
    set h1 [expr {$cx(3) - 4.0}]
    set a2 [expr {$cx(3) + 2.0}]
    rect m4 [expr {$a1 - 1.0}] [lo $top_lane(A_TOP)] [expr {$a1 + 1.0}] $upper_plate
    rect m4 [expr {$h2 - 1.0}] $lower_plate [expr {$h2 + 1.0}] [hi $top_lane(H_TOP)]
    foreach x [list $b $h1] {
        rect m4 [expr {$x - 1.0}] [expr {[lo $upper_pad] + 0.1}] [expr {$x + 1.0}] $upper_plate
        rect m4 [expr {$x - 1.1}] [lo $upper_pad] [expr {$x + 1.1}] [hi $upper_pad]
    }
    foreach x [list $b $a2] {
        rect m4 [expr {$x - 1.0}] $lower_plate [expr {$x + 1.0}] [expr {[hi $lower_pad] - 0.1}]
        rect m4 [expr {$x - 1.1}] [lo $lower_pad] [expr {$x + 1.1}] [hi $lower_pad]
    }
    foreach x [list $a1 $b $h1] {
        box values [expr {$x - 1.4}]um [lo $s0]um [expr {$x + 1.4}]um [hi $s0]um
        erase m4
        rect m4 [expr {$x - 1.0}] [lo $s0] [expr {$x + 1.0}] [hi $s0]
    }
    foreach x [list $h2 $b $a2] {
        box values [expr {$x - 1.4}]um [lo $s3]um [expr {$x + 1.4}]um [hi $s3]um
        erase m4
        rect m4 [expr {$x - 1.0}] [lo $s3] [expr {$x + 1.0}] [hi $s3]
    }

    # bridges
    set low [mid $lower_pad]
    set high [mid $upper_pad]
    rect m5 [expr {$b - 0.8}] [expr {$low - 0.8}] [expr {$b + 0.8}] [expr {$high + 0.8}]
    foreach y [list $low [mid $top_lane(B_TOP)] $high] {via via4 $b $y}
    rect m5 [expr {$a2 - 0.8}] [expr {$low - 0.8}] [expr {$a2 + 0.8}] [expr {[mid $top_lane(A_TOP)] + 0.8}]
    foreach y [list $low [mid $top_lane(A_TOP)]] {via via4 $a2 $y}
    rect m5 [expr {$h1 - 0.8}] [expr {[mid $top_lane(H_TOP)] - 0.8}] [expr {$h1 + 0.8}] [expr {$high + 0.8}]
    foreach y [list [mid $top_lane(H_TOP)] $high] {via via4 $h1 $y}

    # lanes, from the far end to the left edge and down to the switches
    set lane_end(A_TOP) [expr {$a2 + 0.8}]
    set lane_end(B_TOP) [expr {$b + 0.8}]
    set lane_end(H_TOP) [expr {$h1 + 0.8}]
    foreach net {A_TOP B_TOP H_TOP} {
        set x $top_down($net)
        rect m4 $x [lo $top_lane($net)] $lane_end($net) [hi $top_lane($net)]
        rect m4 $x [lo $top_turn($net)] [expr {$x + $lane_width}] [hi $top_lane($net)]
    }

    # VSS shields between the lanes and on both sides of the bundle
    set right_tie [expr {$cx(3) + 4.2}]
    set fence_left [expr {$cx(1) - $unit_half_x - $fence_outer}]
    rect m4 [expr {$top_down(A_TOP) + 2.2}] [lo $shield_1] [expr {$right_tie + 0.8}] [hi $shield_1]
    rect m4 [expr {$top_down(B_TOP) + 2.2}] [lo $shield_2] [expr {$right_tie + 0.8}] [hi $shield_2]
    rect m4 $right_tie [lo $s3] [expr {$right_tie + 0.8}] [hi $s0]
    set above [list [expr {[hi $top_lane(A_TOP)] + 0.6}] [expr {[hi $top_lane(A_TOP)] + 1.4}]]
    set below [list [expr {[lo $top_lane(H_TOP)] - 1.8}] [expr {[lo $top_lane(H_TOP)] - 1.0}]]
    rect m4 [expr {$top_down(A_TOP) - 1.8}] [lo $above] [expr {$fence_left + 1.0}] [hi $above]
    rect m4 $fence_left [lo $above] [expr {$fence_left + 1.0}] [hi $s0]
    rect m4 [expr {$top_down(H_TOP) + 2.2}] [lo $below] [expr {$fence_left + 1.0}] [hi $below]
    rect m4 $fence_left [lo $s3] [expr {$fence_left + 1.0}] [hi $below]
    rect m4 [expr {$top_down(A_TOP) - 1.8}] [expr {[hi $top_turn(A_TOP)] + 0.6}] [expr {$top_down(A_TOP) - 1.0}] [hi $above]
    rect m4 [expr {$top_down(A_TOP) + 2.2}] [expr {[hi $top_turn(A_TOP)] + 0.6}] [expr {$top_down(A_TOP) + 3.0}] [hi $shield_1]
    rect m4 [expr {$top_down(B_TOP) + 2.2}] [expr {[hi $top_turn(B_TOP)] + 0.6}] [expr {$top_down(B_TOP) + 3.0}] [hi $shield_2]
    rect m4 [expr {$top_down(H_TOP) + 2.2}] [expr {[hi $top_turn(H_TOP)] + 0.6}] [expr {$top_down(H_TOP) + 3.0}] [hi $below]
}

# BOTTOM-PLATE ROUTING
# Row 1 plates drop on metal2 under their own unit and the dummy below; row 2
# plates leave upwards into the channel under row 3 and come down on the right.
proc bottom_plate_routing {} {
    global cx cy unit_half_x unit_half_y bottom_channel fence_inner fence_outer
    global upper_bottom right_down bottom_lane lane_width upper_shield lower_shield shield_down
    global lower_shield_span
    foreach {net column} {H_BOT 1 B_BOT 2 A_BOT 3} {
        set x [expr {$cx($column) + 7.6}]
        set y [expr {$cy(1) - 6.0}]
        via via2 $x $y
        rect m2 [expr {$x - 0.24}] [mid $bottom_lane($net)] [expr {$x + 0.24}] $y
        via via2 $x [mid $bottom_lane($net)]
        set lane_start($net) [expr {$x - 0.3}]
    }
    foreach {net column} {A_BOT 1 B_BOT 2 H_BOT 3} {
        set x $cx($column)
        box values [expr {$x - 1.4}]um [expr {$bottom_channel + $fence_inner}]um [expr {$x + 1.4}]um [expr {$bottom_channel + $fence_outer}]um
        erase m3
        rect m3 [expr {$x - 1.0}] [expr {$bottom_channel - 0.5}] [expr {$x + 1.0}] [hi $upper_bottom($net)]
        set right [expr {$right_down($net) + $lane_width}]
        rect m3 [expr {$x - 1.0}] [lo $upper_bottom($net)] $right [hi $upper_bottom($net)]
        rect m3 $right_down($net) [lo $bottom_lane($net)] $right [hi $upper_bottom($net)]
    }
    foreach {net index} {H_BOT 8 B_BOT 10 A_BOT 12} {
        set start($net) [expr {min($lane_start($net), [plate_x $index] - 0.3)}]
        rect m3 $start($net) [lo $bottom_lane($net)] [expr {$right_down($net) + $lane_width}] [hi $bottom_lane($net)]
    }

    # VSS shields on both sides of B_BOT, which floats in phase 3 and would otherwise
    # follow the step of A_BOT there and carry it to the top plates
    set upper_start(H_BOT) [expr {$cx(2) + 1.3}]
    set upper_start(B_BOT) [expr {$cx(2) - 1.3}]
    set lower_start(B_BOT) $start(B_BOT)
    set lower_start(A_BOT) $start(A_BOT)
    foreach {net lower} {H_BOT B_BOT B_BOT A_BOT} {
        set x $shield_down($net)
        rect m3 $upper_start($net) [lo $upper_shield($net)] [expr {$x + 0.4}] [hi $upper_shield($net)]
        rect m3 $x [lo $lower_shield($lower)] [expr {$x + 0.4}] [hi $upper_shield($net)]
        rect m3 $lower_start($lower) [lo $lower_shield($lower)] [expr {$x + 0.4}] [hi $lower_shield($lower)]
        lappend lower_shield_span $lower_start($lower) [expr {$x + 0.4}] $lower
    }
}

# SWITCH ROW AND ITS NETS
proc switch_row {} {
    global switches row_bottom y_n y_p ring_n_top ring_p_bottom ring_p_top switch_pitch x_pass x_inv
    global out_bus vcm_bus x_bus top_turn top_down bottom_lane vdd_trunk vss_trunk vcm_column x_column
    global cell_width out_down lane_width top_count switch_count lower_shield lower_shield_span
    global cx unit_half_x shunt_nmos
    foreach {name index drive} $switches {
        place sc_stage_switch $name [slice_x $index] $row_bottom
    }
    set left [expr {[slice_x 0] - 0.8}]
    set right [expr {[slice_x [expr {$switch_count - 1}]] + $x_inv + 1.2}]
    box values ${left}um [expr {$row_bottom + 0.5}]um ${right}um [expr {$row_bottom + $ring_n_top}]um
    sky130::subconn_guard_draw
    box values ${left}um [expr {$row_bottom + $ring_p_bottom}]um ${right}um [expr {$row_bottom + $ring_p_top}]um
    sky130::nwell_draw

    # well ring strap on metal1 along its top edge, tied to the VDD trunk at the left
    set y_top [expr {$row_bottom + $ring_p_top}]
    rect m1 $left [expr {$y_top - 0.115}] $right [expr {$y_top + 0.115}]
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.5} {set x [expr {$x + 3.0}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y_top - 0.085}] [expr {$x + 0.085}] [expr {$y_top + 0.085}]
    }
    set y_mid [expr {$row_bottom + ($ring_p_bottom + $ring_p_top) / 2.0}]
    rect m1 [expr {$left - 0.115}] [expr {$row_bottom + $ring_p_bottom}] [expr {$left + 0.115}] $y_top
    foreach y [list [expr {$y_mid - 1.0}] $y_mid [expr {$y_mid + 1.0}]] {
        rect mcon [expr {$left - 0.085}] [expr {$y - 0.085}] [expr {$left + 0.085}] [expr {$y + 0.085}]
    }
    rect m1 [mid $vdd_trunk] [expr {$y_mid - 0.2}] $left [expr {$y_mid + 0.2}]
    stack m1 m4 [mid $vdd_trunk] $y_mid

    # substrate ring: metal1 on both ends, tied to the VSS trunk at the right
    set y_sub [expr {$row_bottom + 2.0}]
    rect m1 [expr {$right - 0.115}] [expr {$row_bottom + 0.5}] [expr {$right + 0.115}] [expr {$row_bottom + $ring_n_top}]
    rect m1 [expr {$left - 0.115}] [expr {$row_bottom + 0.5}] [expr {$left + 0.115}] [expr {$row_bottom + $ring_n_top}]
    foreach x [list $left $right] {
        for {set y [expr {$row_bottom + 1.0}]} {$y < $row_bottom + $ring_n_top - 0.3} {set y [expr {$y + 0.8}]} {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    via via1 $right $y_sub
    rect m2 $right [expr {$y_sub - 0.3}] [mid $vss_trunk] [expr {$y_sub + 0.3}]
    stack m2 m4 [mid $vss_trunk] $y_sub

    # metal3 strap over the lower edge of the substrate ring, tapped between switches
    set y_strap [expr {$row_bottom + 0.5}]
    rect m3 $left [expr {$y_strap - 0.25}] [mid $vss_trunk] [expr {$y_strap + 0.25}]
    via via3 [mid $vss_trunk] $y_strap

    # VSS fences on metal1 and metal2 between neighbouring switches, up past the rails
    # Without them a plate rail took 0.12 fF from the inverter of the switch beside it,
    # which moves a sample by 200 uV where that drive differs between phases 1 and 3.
    set drops {}
    foreach column {1 2 3} {lappend drops [expr {$cx($column) + 7.6}]}
    for {set index 0} {$index < $switch_count - 1} {incr index} {
        set x [expr {[slice_x $index] + $switch_pitch}]
        stack li m3 $x $y_strap
        if {$index < $top_count} {
            set top [expr {[hi $top_turn(H_TOP)] + 0.6}]
        } else {
            set top [expr {[lo $bottom_lane(A_BOT)] - 0.5}]
            foreach {x1 x2 net} $lower_shield_span {
                set clear 1
                foreach drop $drops {
                    if {abs($drop - $x) < 1.0} {set clear 0}
                }
                if {$clear && $x > $x1 + 0.3 && $x < $x2 - 0.3} {
                    set top [expr {max($top, [hi $lower_shield($net)])}]
                    via via2 $x [mid $lower_shield($net)]
                }
            }
        }
        rect m2 [expr {$x - 0.2}] $y_strap [expr {$x + 0.2}] $top
        rect m1 [expr {$x - 0.2}] $y_strap [expr {$x + 0.2}] [expr {$row_bottom + $ring_p_top - 0.35}]
        foreach y [list $y_n $y_p] {via via1 $x [expr {$row_bottom + $y}]}
    }

    # rails: plates up, far ends up to the top-plate turns or down to the buses and pins
    set rail_top [expr {$row_bottom + $y_p}]
    set rail_bottom [expr {$row_bottom + $y_n}]
    rect m3 [lo $x_column] [lo $x_bus] [expr {[plate_x 6] + 0.3}] [hi $x_bus]
    rect m3 [lo $vcm_column] [lo $vcm_bus] [expr {[far_x 13] + 0.3}] [hi $vcm_bus]
    rect m3 [expr {[far_x 7] - 0.3}] [lo $out_bus] $cell_width [hi $out_bus]
    set y_middle 21.0
    foreach {name index drive} $switches {
        set plate [plate_x $index]
        set far [far_x $index]
        set x_on [expr {[slice_x $index] + $x_pass}]
        if {$name eq "XSRESETFAR"} {
            rect m1 [expr {$x_on - 0.2}] 1.0 [expr {$x_on + 0.2}] [expr {$row_bottom + 0.5}]
        } else {
            label_port $drive m1 [expr {$x_on - 0.2}] 0 [expr {$x_on + 0.2}] [expr {$row_bottom + 0.5}]
        }
        # The far rail passes between the pass devices and the inverter and takes about
        # 0.4 fF from the switch's own drives, against 0.07 fF on the plate rail, so every
        # switch to X has X on its plate rail. A top plate takes that charge harmlessly,
        # because it is reset or held by its own switch to VCM before it is next sampled.
        switch $name {
            XSATCM {set plate_net A_TOP}
            XSBTCM {set plate_net B_TOP}
            XSHTCM {set plate_net H_TOP}
            XSATX - XSBTX - XSHTX - XSRESET {set plate_net X}
            XSRESETFAR {set plate_net MIDDLE}
            XSHBIN - XSHBOUT {set plate_net H_BOT}
            XSBBOUT - XSBBCM {set plate_net B_BOT}
            default {set plate_net A_BOT}
        }
        switch $name {
            XSATX {set far_net A_TOP}
            XSBTX {set far_net B_TOP}
            XSHTX {set far_net H_TOP}
            XSRESET {set far_net MIDDLE}
            XSRESETFAR - XSHBOUT - XSBBOUT - XSABOUT {set far_net OUT}
            XSHBIN {set far_net VIN}
            XSABRP {set far_net VREFP}
            XSABRN {set far_net VREFN}
            default {set far_net VCM}
        }
        if {$plate_net eq "MIDDLE"} {
            rect m2 [expr {$plate - 0.25}] $rail_top [expr {$plate + 0.25}] $y_middle
            via via1 $plate $y_middle
        } elseif {$plate_net eq "X"} {
            set y_plate [mid $x_bus]
            stack m2 m3 $plate $y_plate
        } elseif {[string match *_TOP $plate_net]} {
            set y_plate [mid $top_turn($plate_net)]
            stack m2 m4 $plate $y_plate
            lappend turn_x($plate_net) $plate
        } else {
            set y_plate [mid $bottom_lane($plate_net)]
            stack m2 m3 $plate $y_plate
        }
        if {$plate_net ne "MIDDLE"} {
            rect m2 [expr {$plate - 0.25}] $rail_top [expr {$plate + 0.25}] $y_plate
        }
        if {[string match *_TOP $far_net]} {
            rect m2 [expr {$far - 0.25}] $rail_top [expr {$far + 0.25}] [mid $top_turn($far_net)]
            stack m2 m4 $far [mid $top_turn($far_net)]
            lappend turn_x($far_net) $far
        } elseif {$far_net eq "MIDDLE"} {
            rect m2 [expr {$far - 0.25}] $rail_top [expr {$far + 0.25}] $y_middle
            via via1 $far $y_middle
        } elseif {$far_net eq "OUT" || $far_net eq "VCM"} {
            set bus [expr {$far_net eq "OUT" ? $out_bus : $vcm_bus}]
            rect m2 [expr {$far - 0.25}] [mid $bus] [expr {$far + 0.25}] $rail_bottom
            stack m2 m3 $far [mid $bus]
        } else {
            rect m2 [expr {$far - 0.25}] 0 [expr {$far + 0.25}] $rail_bottom
            label_port $far_net m2 [expr {$far - 0.25}] 0 [expr {$far + 0.25}] 0.6
        }
    }

    # RESET HALVES
    # The near half carries a shunt to VCM on its middle node, gated by its own OFF.
    # The shunt has no lower gate contact, which would touch the ON bar, and without it
    # the generator puts the channel 0.155 um below the origin, so it is placed higher.
    set near [slice_x 6]
    set x_shunt [expr {$near + 4.4}]
    set y_shunt [expr {$row_bottom + $y_n}]
    set contact [expr {[param $shunt_nmos l] / 2.0 + 0.145}]
    place [device $shunt_nmos botc 0] XMSHUNT $x_shunt [expr {$y_shunt + 0.155}]
    set half [expr {[param $shunt_nmos w] / 2.0}]
    rect m1 [far_x 6] [expr {$y_shunt - $half}] [expr {$x_shunt - $contact}] [expr {$y_shunt + $half}]
    set x_vcm [expr {$near + 5.0}]
    rect m1 [expr {$x_shunt + $contact}] [expr {$y_shunt - $half}] $x_vcm [expr {$y_shunt + $half}]
    via via1 $x_vcm $y_shunt
    rect m2 [expr {$x_vcm - 0.2}] [mid $vcm_bus] [expr {$x_vcm + 0.2}] $y_shunt
    stack m2 m3 $x_vcm [mid $vcm_bus]
    set x_off [expr {$near + $x_inv - 0.49}]
    set y_gate [expr {$y_shunt + $half + 0.275}]
    rect m1 [expr {$x_shunt - 0.145}] [expr {$y_gate - 0.115}] [expr {$x_off + 0.19}] [expr {$y_gate + 0.115}]
    rect m1 [expr {$x_off - 0.19}] $y_shunt [expr {$x_off + 0.19}] [expr {$y_gate + 0.115}]
    rect m1 [expr {[far_x 6] - 0.19}] [expr {$y_middle - 0.19}] [expr {[plate_x 7] + 0.19}] [expr {$y_middle + 0.19}]
    rect m1 [expr {$near + $x_pass - 0.2}] 1.0 [expr {[slice_x 7] + $x_pass + 0.2}] 1.4

    # top-plate lanes turned towards their two switches
    foreach net {A_TOP B_TOP H_TOP} {
        set xs [lsort -real $turn_x($net)]
        set x1 [expr {min($top_down($net), [lindex $xs 0]) - 0.3}]
        set x2 [expr {max($top_down($net) + $lane_width, [lindex $xs end] + 0.3)}]
        rect m4 $x1 [lo $top_turn($net)] $x2 [hi $top_turn($net)]
    }
    # VSS between the B_TOP and H_TOP turns, joined to the shield between their lanes
    rect m4 [expr {$top_down(B_TOP) + 2.2}] [expr {[hi $top_turn(B_TOP)] + 0.3}] \
        [expr {[plate_x 3] + 0.9}] [expr {[lo $top_turn(H_TOP)] - 0.3}]
}

# OTA
set y_pair [expr {$array_top + 10.2}]
set y_mirror [expr {$y_pair + 10.5}]
set y_rz [expr {$y_mirror + 14.0}]
set out_row_bus [list [expr {$y_rz + 4.0}] [expr {$y_rz + 5.0}]]
set tail_bus [list [expr {$y_rz + 6.5}] [expr {$y_rz + 7.5}]]
set y_sources [expr {$y_rz + 15.0}]
set cell_height [expr {$y_sources + 8.5}]
set pair_x0 12.0
set pair_pitch 4.9
set x_m6 45.0
set x_cc 72.0
set x_rz 48.0
set source_x0 30.0
set source_pitch 3.2
set x_pd_inverter [expr {$x_m6 + 8.0}]
set pd_ring [list [expr {$x_m6 + 5.6}] [expr {$y_pair - 2.0}] [expr {$x_m6 + 11.0}] [expr {$y_pair + 4.8}]]

# Contact columns of the ABBA rows: device, side, net
set pair_contacts {1 -1 TAIL 1 1 MIRROR 2 -1 TAIL 2 1 STAGE1 3 -1 STAGE1 3 1 TAIL 4 -1 MIRROR 4 1 TAIL}
set mirror_contacts {1 -1 VDD 1 1 MIRROR 2 -1 VDD 2 1 STAGE1 3 -1 STAGE1 3 1 VDD 4 -1 MIRROR 4 1 VDD}

# metal1 over a tap ring, with contacts along every side
proc tie_ring_metal {x1 y1 x2 y2} {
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

proc ota {} {
    global y_pair y_mirror y_rz out_row_bus tail_bus y_sources cell_height pair_x0 pair_pitch pd_ring
    global x_m6 x_cc x_rz source_x0 source_pitch pair_contacts mirror_contacts
    global vdd_trunk vss_trunk x_column vcm_column cx cy unit_half_x unit_half_y out_down cell_width

    # input pair, ABBA with a dummy at each end
    set pair [device {sky130_fd_pr__nfet_01v8 w 4 l 4}]
    set mirror [device {sky130_fd_pr__pfet_01v8 w 2 l 4}]
    for {set k 0} {$k < 6} {incr k} {
        set x($k) [expr {$pair_x0 + $k * $pair_pitch}]
        set orient [expr {$k < 3 ? 0 : "h"}]
        switch $k {
            0 {set n XMDP1; set m XMDL1}
            5 {set n XMDP2; set m XMDL2}
            1 - 4 {set n XM1_$k; set m XM3_$k}
            default {set n XM2_$k; set m XM4_$k}
        }
        place $pair $n $x($k) $y_pair $orient
        place $mirror $m $x($k) $y_mirror $orient
    }
    set pair_ring [list [expr {$x(0) - 3.7}] [expr {$y_pair - 4.8}] [expr {$x(5) + 3.7}] [expr {$y_pair + 4.8}]]
    box values [lindex $pair_ring 0]um [lindex $pair_ring 1]um [lindex $pair_ring 2]um [lindex $pair_ring 3]um
    sky130::subconn_guard_draw
    tie_ring_metal {*}$pair_ring

    # pair nets on metal2 across the row
    set line(TAIL) [expr {$y_pair + 1.2}]
    set line(MIRROR) $y_pair
    set line(STAGE1) [expr {$y_pair - 1.2}]
    foreach {k side net} $pair_contacts {
        set xc [expr {$x($k) + $side * 2.145}]
        via via1 $xc $line($net)
        lappend reach($net) $xc
    }
    foreach net {TAIL MIRROR STAGE1} {
        set xs [lsort -real $reach($net)]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$line($net) - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$line($net) + 0.2}]
    }
    # XIN on the upper gate contacts of A, VCM on the lower ones of B
    set y_xin [expr {$y_pair + 3.1}]
    set y_vcm [expr {$y_pair - 3.1}]
    foreach {k y_pad y_line} [list 1 [expr {$y_pair + 2.275}] $y_xin 4 [expr {$y_pair + 2.275}] $y_xin \
                                   2 [expr {$y_pair - 2.275}] $y_vcm 3 [expr {$y_pair - 2.275}] $y_vcm] {
        via via1 $x($k) $y_pad
        rect m2 [expr {$x($k) - 0.19}] [expr {min($y_pad, $y_line)}] [expr {$x($k) + 0.19}] [expr {max($y_pad, $y_line)}]
    }
    rect m2 0 [expr {$y_xin - 0.2}] [expr {$x(4) + 0.2}] [expr {$y_xin + 0.2}]
    rect m2 [lo $vcm_column] [expr {$y_vcm - 0.2}] [expr {$x(3) + 0.2}] [expr {$y_vcm + 0.2}]
    label_port XIN m2 0 [expr {$y_xin - 0.2}] 0.6 [expr {$y_xin + 0.2}]

    # pair dummies tied to the substrate ring
    foreach k {0 5} {
        set xd $x($k)
        foreach side {-1 1} {
            rect m1 [expr {$xd + $side * 2.145 - 0.115}] [expr {$y_pair - 2.39}] [expr {$xd + $side * 2.145 + 0.115}] [expr {$y_pair + 2.39}]
        }
        rect m1 [expr {$xd - 2.26}] [expr {$y_pair + 2.16}] [expr {$xd + 2.26}] [expr {$y_pair + 2.39}]
        rect m1 [expr {$xd - 2.26}] [expr {$y_pair - 2.39}] [expr {$xd + 2.26}] [expr {$y_pair - 2.16}]
    }
    rect m1 [lindex $pair_ring 0] [expr {$y_pair - 0.2}] [expr {$x(0) - 2.03}] [expr {$y_pair + 0.2}]
    rect m1 [expr {$x(5) + 2.03}] [expr {$y_pair - 0.2}] [lindex $pair_ring 2] [expr {$y_pair + 0.2}]

    # mirror load, ABBA with a dummy at each end, the second stage and the power-down
    # PMOS in one well ring
    set well_ring [list [lindex $pair_ring 0] [expr {$y_mirror - 4.1}] [lindex $pd_ring 2] [expr {$y_mirror + 4.1}]]
    set m6 [device {sky130_fd_pr__pfet_01v8 w 5 l 2 nf 4}]
    place $m6 XM6 $x_m6 $y_mirror
    box values [lindex $well_ring 0]um [lindex $well_ring 1]um [lindex $well_ring 2]um [lindex $well_ring 3]um
    sky130::nwell_draw
    tie_ring_metal {*}$well_ring
    set mline(MIRROR) [expr {$y_mirror + 0.6}]
    set mline(VDD) $y_mirror
    set mline(STAGE1) [expr {$y_mirror - 0.6}]
    foreach {k side net} $mirror_contacts {
        via via1 [expr {$x($k) + $side * 2.145}] $mline($net)
    }
    foreach k {0 5} {
        foreach side {-1 1} {
            via via1 [expr {$x($k) + $side * 2.145}] $mline(VDD)
            rect m1 [expr {$x($k) + $side * 2.145 - 0.115}] [expr {$y_mirror - 1.435}] [expr {$x($k) + $side * 2.145 + 0.115}] [expr {$y_mirror + 1.435}]
        }
        rect m1 [expr {$x($k) - 2.26}] [expr {$y_mirror + 1.205}] [expr {$x($k) + 2.26}] [expr {$y_mirror + 1.435}]
        rect m1 [expr {$x($k) - 2.26}] [expr {$y_mirror - 1.435}] [expr {$x($k) + 2.26}] [expr {$y_mirror - 1.205}]
    }
    # gates of the load joined over the row, and tied to MIRROR
    rect m1 [expr {$x(1) - 1.98}] [expr {$y_mirror + 1.205}] [expr {$x(4) + 1.98}] [expr {$y_mirror + 1.435}]
    via via1 [expr {($x(1) + $x(2)) / 2.0}] [expr {$y_mirror + 1.5}]
    rect m2 [expr {($x(1) + $x(2)) / 2.0 - 0.2}] $mline(MIRROR) [expr {($x(1) + $x(2)) / 2.0 + 0.2}] [expr {$y_mirror + 1.5}]
    rect m2 [expr {$x(1) + 2.145 - 0.2}] [expr {$mline(MIRROR) - 0.19}] [expr {$x(4) - 2.145 + 0.2}] [expr {$mline(MIRROR) + 0.19}]
    rect m2 [lindex $well_ring 0] [expr {$mline(VDD) - 0.19}] [expr {$x_m6 + 2.29 + 0.2}] [expr {$mline(VDD) + 0.19}]
    via via1 [lindex $well_ring 0] $mline(VDD)
    set x_stage1_left 15.0
    rect m2 [expr {$x_stage1_left - 0.2}] [expr {$mline(STAGE1) - 0.19}] [expr {$x(5) + 3.0}] [expr {$mline(STAGE1) + 0.19}]

    # second stage: drains to OUT, sources to VDD, gates joined on top
    set out_line [expr {$y_mirror - 1.9}]
    foreach i {-2 0 2} {via via1 [expr {$x_m6 + $i * 2.29}] $out_line}
    foreach i {-1 1} {via via1 [expr {$x_m6 + $i * 2.29}] $mline(VDD)}
    rect m2 [expr {$x_m6 - 4.58 - 0.2}] [expr {$out_line - 0.19}] [expr {$x_m6 + 6.0}] [expr {$out_line + 0.19}]
    rect m1 [expr {$x_m6 - 4.415}] [expr {$y_mirror + 2.705}] [expr {$x_m6 + 4.415}] [expr {$y_mirror + 2.935}]
    set y_gate6 [expr {$y_mirror + 3.0}]
    set x_gate6 [expr {$x_m6 + 1.145}]
    stack m1 m3 $x_gate6 $y_gate6
    set x_stage1_right [expr {$x(5) + 3.0}]
    stack m2 m3 $x_stage1_right $mline(STAGE1)
    rect m3 [expr {$x_stage1_right - 0.25}] $mline(STAGE1) [expr {$x_stage1_right + 0.25}] $y_gate6
    rect m3 [expr {$x_stage1_right - 0.25}] [expr {$y_gate6 - 0.25}] $x_gate6 [expr {$y_gate6 + 0.25}]

    # pair to load
    set x_mirror_tie [expr {$x(1) + 2.145 + 1.8}]
    set x_stage1_tie [expr {($x(2) + $x(3)) / 2.0}]
    foreach {xt y1 y2} [list $x_mirror_tie $line(MIRROR) $mline(MIRROR) $x_stage1_tie $line(STAGE1) $mline(STAGE1)] {
        stack m2 m3 $xt $y1
        stack m2 m3 $xt $y2
        rect m3 [expr {$xt - 0.25}] $y1 [expr {$xt + 0.25}] $y2
    }
    rect m2 [expr {$x(1) + 2.145}] [expr {$line(MIRROR) - 0.2}] [expr {$x_mirror_tie + 0.2}] [expr {$line(MIRROR) + 0.2}]

    # compensation: RZ from STAGE1 to ZERO, Cc from ZERO to OUT
    set rz [device {sky130_fd_pr__res_high_po_0p35 l 64}]
    place $rz XRZ $x_rz $y_rz 90
    set rz_left [expr {$x_rz - 33.0}]
    set rz_right [expr {$x_rz + 33.0}]
    foreach xe [list $rz_left $rz_right] {
        rect m1 [expr {$xe - 0.9}] [expr {$y_rz - 0.2}] [expr {$xe + 0.9}] [expr {$y_rz + 0.2}]
    }
    stack m1 m3 $rz_left $y_rz
    stack m2 m3 $x_stage1_left $mline(STAGE1)
    rect m3 [expr {$x_stage1_left - 0.25}] $mline(STAGE1) [expr {$x_stage1_left + 0.25}] $y_rz
    rect m3 $x_stage1_left [expr {$y_rz - 0.25}] $rz_left [expr {$y_rz + 0.25}]
    set cc [device {sky130_fd_pr__cap_mim_m3_1} w 27.4 l 27.4]
    set y_cc [expr {$y_mirror - 2.0}]
    place $cc XCC $x_cc $y_cc
    set cc_top [expr {$y_cc + 13.9}]
    rect m4 [expr {$rz_right - 1.0}] [expr {$cc_top - 1.0}] [expr {$rz_right + 1.0}] $y_rz
    stack m1 m4 $rz_right $y_rz

    # OUT: second stage, Cc bottom plate, sink units, and the way down
    set x_out6 [expr {$x_m6 + 5.8}]
    stack m2 m3 $x_out6 $out_line
    rect m3 [expr {$x_out6 - 0.3}] $out_line [expr {$x_out6 + 0.3}] [hi $out_row_bus]
    rect m3 [expr {$x_cc - 13.0}] [expr {$cc_top - 0.5}] [expr {$x_cc - 11.0}] [hi $out_row_bus]
    rect m3 [expr {$source_x0 + 3.2 - 0.5}] [lo $out_row_bus] [expr {$out_down + 1.2}] [hi $out_row_bus]
    via via3 [expr {$out_down + 0.6}] [mid $out_row_bus]

    # TAIL up from the pair on metal4, over the OUT bus
    set x_tail [expr {$x(4) + 2.145}]
    stack m2 m4 $x_tail $line(TAIL)
    rect m4 [expr {$x_tail - 0.3}] $line(TAIL) [expr {$x_tail + 0.3}] [mid $tail_bus]
    via via3 $x_tail [mid $tail_bus]

    # current sources: 29 units in one row, bias unit in the middle
    set unit [device {sky130_fd_pr__nfet_01v8 w 2 l 8}]
    set kinds {D S S S S S S S S S T T T T B T T T T S S S S S S S S S D}
    set y_unit $y_sources
    for {set i 0} {$i < 29} {incr i} {
        set xu($i) [expr {$source_x0 + $i * $source_pitch}]
        set kind [lindex $kinds $i]
        switch $kind {
            D {set name XMDS[expr {$i == 0 ? 1 : 2}]}
            S {incr sink_count; set name XMS$sink_count}
            T {incr tail_count; set name XMT$tail_count}
            B {set name XMB}
        }
        place $unit $name $xu($i) $y_unit 90
    }
    for {set i 0} {$i < 29} {incr i} {
        set kind [lindex $kinds $i]
        set xd $xu($i)
        # source up to the ring strap
        rect m1 [expr {$xd - 0.6}] [expr {$y_unit + 4.03}] [expr {$xd + 0.6}] [expr {$y_unit + 5.6}]
        if {$kind eq "D"} {
            # dummy: gate, source and drain joined
            rect m1 [expr {$xd - 1.39}] [expr {$y_unit + 3.8}] [expr {$xd + 1.39}] [expr {$y_unit + 4.26}]
            rect m1 [expr {$xd - 1.39}] [expr {$y_unit - 4.26}] [expr {$xd + 1.39}] [expr {$y_unit - 3.8}]
            continue
        }
        # gates joined to the next unit, except next to a dummy
        if {$i < 27} {
            rect m1 [expr {$xd + 1.16}] [expr {$y_unit - 3.5}] [expr {$xd + $source_pitch - 1.16}] [expr {$y_unit + 3.5}]
        }
        if {$kind eq "B"} {
            # bias unit: drain to its own gate
            rect m1 [expr {$xd - 0.97}] [expr {$y_unit - 4.26}] [expr {$xd + 1.39}] [expr {$y_unit - 3.8}]
            continue
        }
        rect m1 [expr {$xd - 0.3}] [expr {$y_unit - 5.3}] [expr {$xd + 0.3}] [expr {$y_unit - 4.03}]
        via via1 $xd [expr {$y_unit - 5.0}]
        set bus [expr {$kind eq "T" ? $tail_bus : $out_row_bus}]
        rect m2 [expr {$xd - 0.25}] [mid $bus] [expr {$xd + 0.25}] [expr {$y_unit - 5.0}]
        via via2 $xd [mid $bus]
    }
    rect m3 [expr {$x_tail - 0.3}] [lo $tail_bus] [expr {$xu(18) + 0.5}] [hi $tail_bus]
    set source_ring [list [expr {$xu(0) - 2.6}] [expr {$y_unit - 5.8}] [expr {$xu(28) + 2.6}] [expr {$y_unit + 5.6}]]
    box values [lindex $source_ring 0]um [lindex $source_ring 1]um [lindex $source_ring 2]um [lindex $source_ring 3]um
    sky130::subconn_guard_draw
    tie_ring_metal {*}$source_ring

    # bias input at the top edge
    set x_bias [expr {$xu(14) + $source_pitch / 2.0}]
    via via1 $x_bias [expr {$y_unit + 2.5}]
    rect m2 [expr {$x_bias - 0.25}] [expr {$y_unit + 2.5}] [expr {$x_bias + 0.25}] $cell_height
    label_port IBIAS m2 [expr {$x_bias - 0.25}] [expr {$cell_height - 0.6}] [expr {$x_bias + 0.25}] $cell_height

    # supplies of the OTA
    set y_top_ring [lindex $source_ring 3]
    stack m1 m4 [expr {[lindex $source_ring 2] - 0.3}] $y_top_ring
    rect m4 [expr {[lindex $source_ring 2] - 0.6}] [expr {$y_top_ring - 0.3}] [hi $vss_trunk] [expr {$y_top_ring + 0.3}]
    rect m1 [mid $vdd_trunk] [expr {$y_mirror - 0.2}] [lindex $well_ring 0] [expr {$y_mirror + 0.2}]
    stack m1 m4 [mid $vdd_trunk] $y_mirror
    set pair_tie [expr {$x(3)}]
    stack m1 m3 $pair_tie [lindex $pair_ring 1]
    rect m3 [expr {$pair_tie - 0.5}] [expr {$cy(3) + $unit_half_y - 0.5}] [expr {$pair_tie + 0.5}] [lindex $pair_ring 1]
}

# POWER-DOWN
# The inverter stands right of the OTA, its NMOS in a tap ring tied to the pair ring and
# its PMOS in the well of the second stage. XMSTAGE1PD sits at the end of the gate line of
# XM6, so STAGE1 gains only its drain and PD_B stays on the far side of that device.
proc power_down {} {
    global y_pair y_mirror pd_ring x_pd_inverter cell_height pair_x0 pair_pitch
    set x $x_pd_inverter
    set y_n [expr {$y_pair + 2.8}]
    set y_p [expr {$y_mirror - 1.5}]
    set y_stage1 [expr {$y_mirror + 2.8}]
    set x_stage1 [expr {$x - 2.4}]
    set top [expr {$y_mirror + 4.1}]

    box values [lindex $pd_ring 0]um [lindex $pd_ring 1]um [lindex $pd_ring 2]um [lindex $pd_ring 3]um
    sky130::subconn_guard_draw
    tie_ring_metal {*}$pd_ring
    set x_pair_ring [expr {$pair_x0 + 5 * $pair_pitch + 3.7}]
    rect m1 $x_pair_ring [expr {[lindex $pd_ring 3] - 0.115}] [lindex $pd_ring 0] [expr {[lindex $pd_ring 3] + 0.115}]

    # inverter, sources to the rings
    place [device {sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 botc 0}] XMPDINVN $x [expr {$y_n + 0.155}]
    place [device {sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 topc 0}] XMPDINVP $x [expr {$y_p - 0.18}]
    set x_drain [expr {$x - 0.395}]
    set x_source [expr {$x + 0.395}]
    rect m1 [expr {$x_source - 0.115}] [lindex $pd_ring 1] [expr {$x_source + 0.115}] [expr {$y_n - 0.1}]
    rect m1 [expr {$x_source - 0.115}] [expr {$y_p + 0.1}] [expr {$x_source + 0.115}] $top

    # XMSTAGE1PD: drain on the gate line of XM6, source to the ring above
    place [device {sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 botc 0}] XMSTAGE1PD $x_stage1 [expr {$y_stage1 + 0.18}]
    rect m1 [expr {$x_stage1 - 1.3}] [expr {$y_mirror + 2.705}] [expr {$x_stage1 - 0.28}] [expr {$y_mirror + 2.935}]
    set x_vdd [expr {$x_stage1 + 1.03}]
    rect m1 [expr {$x_stage1 + 0.28}] [expr {$y_stage1 - 0.1}] $x_vdd [expr {$y_stage1 + 0.1}]
    rect m1 [expr {$x_vdd - 0.23}] [expr {$y_stage1 - 0.1}] $x_vdd $top

    # PD_B: inverter drains and the XMSTAGE1PD gate
    set y_gate [expr {$y_stage1 + 0.58}]
    via via1 $x_drain $y_n
    via via1 $x_drain $y_p
    via via1 $x_stage1 $y_gate
    rect m2 [expr {$x_drain - 0.19}] $y_n [expr {$x_drain + 0.19}] [expr {$y_gate + 0.19}]
    rect m2 [expr {$x_stage1 - 0.19}] [expr {$y_gate - 0.19}] [expr {$x_drain + 0.19}] [expr {$y_gate + 0.19}]

    # PD_A: inverter gates, up to the top edge between two sink units
    set x_pd_a [expr {$x + 1.0}]
    set y_gate_n [expr {$y_n + 0.485}]
    set y_gate_p [expr {$y_p - 0.53}]
    rect m1 $x [expr {$y_gate_n - 0.115}] [expr {$x_pd_a + 0.19}] [expr {$y_gate_n + 0.115}]
    rect m1 $x [expr {$y_gate_p - 0.115}] [expr {$x_pd_a + 0.19}] [expr {$y_gate_p + 0.115}]
    via via1 $x_pd_a $y_gate_n
    via via1 $x_pd_a $y_gate_p
    rect m2 [expr {$x_pd_a - 0.25}] $y_gate_n [expr {$x_pd_a + 0.25}] $cell_height
    label_port PD_A m2 [expr {$x_pd_a - 0.25}] [expr {$cell_height - 0.6}] [expr {$x_pd_a + 0.25}] $cell_height
}

# SUPPLIES, LONG ROUTES AND PINS
proc global_routing {} {
    global cx cy unit_half_x unit_half_y top_metal_right strip_left vdd_trunk vss_trunk
    global x_column vcm_column x_bus vcm_bus out_bus out_down row_bottom y_pair y_mirror
    global cell_width cell_height out_row_bus top_lane bottom_lane array_right

    # dummies joined on metal3 across the gaps they share with no lane
    foreach row {0 3} {
        for {set column 0} {$column < 4} {incr column} {
            rect m3 [expr {$cx($column) + $unit_half_x - 0.5}] [expr {$cy($row) - 1.0}] \
                [expr {$cx([expr {$column + 1}]) - $unit_half_x + 0.5}] [expr {$cy($row) + 1.0}]
        }
    }
    foreach {column row_a row_b} {0 0 1 4 0 1 4 1 2 0 2 3} {
        rect m3 [expr {$cx($column) - 1.0}] [expr {$cy($row_a) + $unit_half_y - 0.5}] \
            [expr {$cx($column) + 1.0}] [expr {$cy($row_b) - $unit_half_y + 0.5}]
    }

    # VSS trunk on the right, tied to the dummies of column 4 on metal5
    rect m4 [lo $vss_trunk] $row_bottom [hi $vss_trunk] $cell_height
    foreach row {0 1 2 3} {
        set x_tie [expr {$cx(4) + ($top_metal_right + $strip_left) / 2.0 + 0.25}]
        via via4 $x_tie $cy($row)
        via via4 [mid $vss_trunk] $cy($row)
        rect m5 $x_tie [expr {$cy($row) - 0.8}] [mid $vss_trunk] [expr {$cy($row) + 0.8}]
    }
    label_port VSS m4 [lo $vss_trunk] [expr {$cell_height - 1.0}] [hi $vss_trunk] $cell_height

    # VDD trunk on the left
    rect m4 [lo $vdd_trunk] [expr {$row_bottom + 5.0}] [hi $vdd_trunk] $cell_height
    label_port VDD m4 [lo $vdd_trunk] [expr {$cell_height - 1.0}] [hi $vdd_trunk] $cell_height

    # X from the switches to its pin beside XIN; VCM from its bus to the pair
    set y_x_pin [expr {$y_pair - 1.0}]
    rect m3 [lo $x_column] [lo $x_bus] [hi $x_column] $y_x_pin
    label_port X m3 0 [expr {$y_x_pin - 0.6}] [hi $x_column] $y_x_pin
    rect m2 [lo $vcm_column] [mid $vcm_bus] [hi $vcm_column] [expr {$y_pair - 2.9}]
    stack m2 m3 [mid $vcm_column] [mid $vcm_bus]
    label_port VCM m3 0 [lo $vcm_bus] [hi $vcm_column] [hi $vcm_bus]

    # OUT down the right side to the bus under the switch row
    rect m4 $out_down [mid $out_bus] [expr {$out_down + 1.2}] [mid $out_row_bus]
    via via3 [expr {$out_down + 0.6}] [mid $out_bus]
    label_port OUT m3 [expr {$cell_width - 0.6}] [lo $out_bus] $cell_width [hi $out_bus]

    # inner nets
    foreach net {A_TOP B_TOP H_TOP} {
        box values [expr {$cx(1) - 8.0}]um [lo $top_lane($net)]um [expr {$cx(1) - 7.0}]um [hi $top_lane($net)]um
        label $net c m4
    }
    foreach net {A_BOT B_BOT H_BOT} {
        set x [expr {$array_right + 0.5}]
        box values ${x}um [lo $bottom_lane($net)]um [expr {$x + 1.0}]um [hi $bottom_lane($net)]um
        label $net c m3
    }
}

# CELL
load sc_stage -silent
switch_cell
load sc_stage
array_units
array_fences
top_plate_routing
bottom_plate_routing
switch_row
ota
power_down
global_routing

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "wrote $gds_path"
quit -noprompt
