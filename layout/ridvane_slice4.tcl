# GEOMETRY HELPERS
# Coordinates are in um. A row has its VSS rail centred on y = 0 and its upper rail centred on y = pitch.

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Magic cuts a contact area into 0.19 um cuts at 0.22 um spacing, so an area of 0.41 n - 0.21 um holds n cuts.
proc cut_span {count} {return [expr {0.41 * $count - 0.21}]}

proc cut_area {cut x y columns rows} {
    set half_w [expr {[cut_span $columns] / 2.0}]
    set half_h [expr {[cut_span $rows] / 2.0}]
    rect $cut [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Single cuts inside metal pads
proc via {cut lower upper x y {lower_w 0.26} {lower_h 0.30}} {
    rect $lower [expr {$x - $lower_w / 2}] [expr {$y - $lower_h / 2}] [expr {$x + $lower_w / 2}] [expr {$y + $lower_h / 2}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y {m1_w 0.26} {m1_h 0.30}} {via via1 m1 m2 $x $y $m1_w $m1_h}
proc via2 {x y} {via via2 m2 m3 $x $y 0.30 0.30}
proc via3 {x y} {via via3 m3 m4 $x $y 0.30 0.30}

# A via1 on a horizontal metal1 line at the gate contact level, wide enough for the metal1 area
proc line_via1 {x y {m1_w 0.45}} {via1 $x $y $m1_w 0.21}

# Metal pads inside a single-cut stack are widened to the minimum metal area.
proc stack {x y from to} {
    if {$from <= 1 && $to >= 2} {via1 $x $y 0.30 0.30}
    if {$from <= 2 && $to >= 3} {via2 $x $y}
    if {$from <= 3 && $to >= 4} {via3 $x $y}
    for {set level [expr {max($from, 2)}]} {$level < $to} {incr level} {
        hwire m$level $y [expr {$x - 0.26}] [expr {$x + 0.26}]
    }
}

# Multi-cut stack from metal1 to metal4, each metal 0.06 um around the cuts
proc supply_stack {x y columns rows} {
    set half_w [expr {[cut_span $columns] / 2.0 + 0.06}]
    set half_h [expr {[cut_span $rows] / 2.0 + 0.06}]
    foreach layer {m1 m2 m3 m4} {
        rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    }
    foreach cut {via1 via2 via3} {cut_area $cut $x $y $columns $rows}
}

# Two via1 cuts along a source or drain strip, under a metal2 strap
proc strip_vias {x y} {cut_area via1 $x $y 1 2}

# Substrate and well taps: diffusion with a row of contacts 0.07 inside it
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# DEVICES
# Each device is a cell drawn by the kit's generator. The generator draws at the cell origin and
# shifts the diffusion by 0.095 um away from the side that carries the gate contacts.

set pitch 6.7               ;# row pitch, set by the 5 um fingers of the output PMOS
set diff_bottom 1.10        ;# every diffusion starts here in a row
set gate_low 0.88           ;# gate contacts on the lower side
set m1_pc_half 0.08         ;# half height of metal1 on a gate contact
set vss_half 0.58           ;# VSS rail, metal1, centred on the row's lower edge
set upper_half 0.40         ;# VDD and VWL rails, metal1, centred on the row's upper edge
set tap_half 0.18           ;# substrate tie strips under the VSS rails
set well_tap_half 0.15      ;# well tie strips under the VDD and VWL rails

# generator, gate length and finger pitch of each device family
array set family {
    lv_nmos {sg13_lv_nmos 0.13 0.51} lv_pmos {sg13_lv_pmos 0.13 0.51}
    hv_nmos {sg13_hv_nmos 0.45 0.83} hv_pmos {sg13_hv_pmos 0.45 0.83}
}

proc device_cell {name kind w nf side {joined 0}} {
    global family device
    lassign $family($kind) generator length step
    if {$side eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    set params [dict merge [sg13g2::${generator}_defaults] \
        [list w $w l $length nf $nf conn_gates $joined viasrc 0 viadrn 0 viagate 0 doports 0] $contacts]
    load $name -silent
    box values 0 0 0 0
    sg13g2::${generator}_draw $params
    set device($name) [list $w $nf $step $side]
}

# Place a device with its diffusion bottom on the row's common line. Returns its centre x.
proc place {cell x_left} {
    global device diff_bottom
    lassign $device($cell) w nf step side
    set x [expr {$x_left + ($nf * $step + 0.30) / 2.0}]
    set shift [expr {$side eq "top" ? 0.095 : -0.095}]
    set y [expr {$diff_bottom + $w / 2.0 + $shift}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    return $x
}

proc right_edge {cell x} {
    global device
    lassign $device($cell) w nf step
    return [expr {$x + ($nf * $step + 0.30) / 2.0}]
}

# Source and drain columns, numbered from the left
proc column {cell x k} {
    global device
    lassign $device($cell) w nf step
    return [expr {$x + ($k - $nf / 2.0) * $step}]
}

proc gate {cell x k} {
    global device
    lassign $device($cell) w nf step
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * $step}]
}

proc strip_top {cell} {
    global device diff_bottom
    return [expr {$diff_bottom + [lindex $device($cell) 0] - 0.07}]
}

proc gate_top {cell} {
    global device diff_bottom
    return [expr {$diff_bottom + [lindex $device($cell) 0] + 0.22}]
}

# Source and drain strips of metal1 extended down or up to y
proc extend_down {x y} {
    global diff_bottom
    set bottom [expr {$diff_bottom + 0.07}]
    vwire m1 $x $y $bottom 0.26
}

proc extend_up {cell x y} {vwire m1 $x [strip_top $cell] $y 0.26}

# Metal1 jog from an upper gate contact to a via at level y
proc gate_via {cell x y} {
    global m1_pc_half
    vwire m1 $x [expr {[gate_top $cell] - $m1_pc_half}] [expr {$y + 0.15}] 0.26
    via1 $x $y
}

# Horizontal metal1 line at the level of the lower gate contacts
proc low_line {x1 x2} {
    global gate_low m1_pc_half
    rect m1 [expr {min($x1, $x2)}] [expr {$gate_low - $m1_pc_half}] [expr {max($x1, $x2)}] [expr {$gate_low + $m1_pc_half}]
}

# A dummy finger's gate contact joined to the outer strip beside it, which the level above ties to the
# same net, so the dummy has all its terminals on one net.
proc tie_upper_dummy {cell x_strip x_gate} {
    global m1_pc_half
    set top [expr {[gate_top $cell] + $m1_pc_half}]
    vwire m1 $x_strip [strip_top $cell] $top 0.26
    rect m1 [expr {min($x_strip, $x_gate)}] [expr {$top - 2 * $m1_pc_half}] [expr {max($x_strip, $x_gate)}] $top
}

proc tie_lower_dummy {x_strip x_gate} {
    global gate_low
    extend_down $x_strip [expr {$gate_low - 0.08}]
    low_line $x_strip $x_gate
}

# TRACK LEVELS
# Metal2 tracks run along the row, 0.52 um apart. Level 0 is the lower gate contact line.
set L(0) $gate_low
for {set k 1} {$k <= 10} {incr k} {set L($k) [expr {1.40 + 0.52 * ($k - 1)}]}
set y_wl 2.10               ;# wordline strap, metal2 0.9 um, over tracks 1 to 3 in the driver
set wl_width 0.9

# DEVICE CELLS
device_cell slice4_nand_nmos lv_nmos 2.0 4 top
device_cell slice4_nand_pmos lv_pmos 1.0 4 top
device_cell slice4_shifter_pmos lv_pmos 2.0 2 bottom
device_cell slice4_shifter_nmos lv_nmos 4.0 2 top
device_cell slice4_pair_nmos hv_nmos 3.0 4 top
device_cell slice4_pair_pmos hv_pmos 0.6 2 bottom
device_cell slice4_driver_mp1 hv_pmos 2.0 1 bottom
device_cell slice4_driver_mp2 hv_pmos 5.0 8 bottom 1
device_cell slice4_driver_mn1 hv_nmos 4.0 1 top
device_cell slice4_driver_mnh hv_nmos 1.0 1 top
device_cell slice4_driver_mn2 hv_nmos 3.0 2 top 1

# ROW
load slice4_row -silent

set nand_nmos [place slice4_nand_nmos 5.70]
set nand_pmos [place slice4_nand_pmos 9.24]
set shifter_pmos [place slice4_shifter_pmos 12.48]
set shifter_nmos [place slice4_shifter_nmos 15.30]

# Level shifter pairs. MNA and MNB are one cell in one orientation, each with a dummy finger at both
# ends. MPB and MPA mirror each other about the pair's centre, each with a dummy at its outer end,
# and their gates lie 3.4 and 5.0 um inside the well's edge. Every dummy has gate, source and drain
# on one net.
set mna [place slice4_pair_nmos 17.92]
set mnb [place slice4_pair_nmos [expr {[right_edge slice4_pair_nmos $mna] + 0.80}]]
set well_left [expr {[right_edge slice4_pair_nmos $mnb] + 0.70}]
set mpb [place slice4_pair_pmos [expr {$well_left + 2.00}]]
set mpa [place slice4_pair_pmos [expr {[right_edge slice4_pair_pmos $mpb] + 0.50}]]

set mp1 [place slice4_driver_mp1 [expr {[right_edge slice4_pair_pmos $mpa] + 0.60}]]
set mp2 [place slice4_driver_mp2 [expr {[right_edge slice4_driver_mp1 $mp1] + 1.00}]]
set well_right [expr {[right_edge slice4_driver_mp2 $mp2] + 0.76}]
set mn1 [place slice4_driver_mn1 [expr {$well_right + 0.70}]]
set mnh [place slice4_driver_mnh [expr {[right_edge slice4_driver_mn1 $mn1] + 0.60}]]
set mn2 [place slice4_driver_mn2 [expr {[right_edge slice4_driver_mnh $mnh] + 0.60}]]

set bus(vss_right) [expr {[right_edge slice4_driver_mn2 $mn2] + 1.10}]
set row_width [expr {$bus(vss_right) + 1.10}]
set bus(vss_left) 4.70
set bus(vdd) [column slice4_nand_pmos $nand_pmos 2]
set bus(vwl_left) [expr {$well_left + 1.20}]
set bus(vwl) $mp2
set bus(hold) [gate slice4_driver_mnh $mnh 0]
set input_start 3.90

set x_y_riser 14.85         ;# Y rises to the shifter NMOS gate
set x_n2_riser [expr {[right_edge slice4_pair_nmos $mna] + 0.40}]

# NAND4
# The NMOS stack runs from Y on the left to VSS on the right, gates A to D in that order.
set x_nand_nmos_y [column slice4_nand_nmos $nand_nmos 0]
extend_down [column slice4_nand_nmos $nand_nmos 4] 0.50
foreach k {0 1 2 3} level {5 6 7 8} {
    set y $L($level)
    set x_end [gate slice4_nand_pmos $nand_pmos $k]
    hwire m2 $y $input_start [expr {$x_end + 0.15}]
    gate_via slice4_nand_nmos [gate slice4_nand_nmos $nand_nmos $k] $y
    gate_via slice4_nand_pmos $x_end $y
}
foreach k {0 2 4} {via1 [column slice4_nand_pmos $nand_pmos $k] $L(1)}
via1 $x_nand_nmos_y $L(1)
extend_down [column slice4_nand_pmos $nand_pmos 1] [expr {$gate_low - $m1_pc_half}]
extend_down [column slice4_nand_pmos $nand_pmos 3] [expr {$gate_low - $m1_pc_half}]
low_line [expr {[column slice4_nand_pmos $nand_pmos 1] - 0.13}] [expr {[column slice4_nand_pmos $nand_pmos 3] + 0.13}]
line_via1 $bus(vdd) $gate_low 0.29
stack $bus(vdd) $gate_low 2 4

# Y
hwire m2 $L(1) [expr {$x_nand_nmos_y - 0.15}] [expr {$x_y_riser + 0.15}]
set x_nand_y [column slice4_nand_pmos $nand_pmos 4]
extend_down $x_nand_y [expr {$gate_low - $m1_pc_half}]
low_line [expr {$x_nand_y - 0.13}] [gate slice4_shifter_pmos $shifter_pmos 0]
via2 $x_y_riser $L(1)
vwire m3 $x_y_riser $L(1) $L(10)
via2 $x_y_riser $L(10)
set x_shifter_y [gate slice4_shifter_nmos $shifter_nmos 0]
hwire m2 $L(10) [expr {$x_y_riser - 0.15}] [expr {$x_shifter_y + 0.15}]
gate_via slice4_shifter_nmos $x_shifter_y $L(10)

# LEVEL SHIFTER, LOW SIDE
# Shifter PMOS columns: N1, VDD, N2. Shifter NMOS columns: N1, VSS, N2.
extend_up slice4_shifter_pmos [column slice4_shifter_pmos $shifter_pmos 1] [expr {$pitch - 0.30}]
extend_down [column slice4_shifter_nmos $shifter_nmos 1] 0.50
set x_shifter_n1 [column slice4_shifter_nmos $shifter_nmos 0]
extend_down $x_shifter_n1 [expr {$gate_low - $m1_pc_half}]
low_line [gate slice4_shifter_pmos $shifter_pmos 1] [expr {$x_shifter_n1 + 0.13}]

# PAIR NMOS
# MNA and MNB columns: source, source, drain, source, source. Gates: dummy, active, active, dummy.
foreach cell_x [list $mna $mnb] {
    tie_upper_dummy slice4_pair_nmos [column slice4_pair_nmos $cell_x 0] [gate slice4_pair_nmos $cell_x 0]
    tie_upper_dummy slice4_pair_nmos [column slice4_pair_nmos $cell_x 4] [gate slice4_pair_nmos $cell_x 3]
    set top [expr {[gate_top slice4_pair_nmos] + $m1_pc_half}]
    rect m1 [gate slice4_pair_nmos $cell_x 1] [expr {$top - 2 * $m1_pc_half}] [gate slice4_pair_nmos $cell_x 2] $top
}

# N1: shifter outputs, sources of MNB, gates of MNA
set x_mnb_end [column slice4_pair_nmos $mnb 4]
hwire m2 $L(2) [expr {[column slice4_shifter_pmos $shifter_pmos 0] - 0.15}] [expr {$x_mnb_end + 0.15}]
via1 [column slice4_shifter_pmos $shifter_pmos 0] $L(2)
via1 $x_shifter_n1 $L(2)
foreach k {0 1 3 4} {via1 [column slice4_pair_nmos $mnb $k] $L(2)}
via2 $x_shifter_n1 $L(2)
vwire m3 $x_shifter_n1 $L(2) $L(9)
via2 $x_shifter_n1 $L(9)
set x_mna_gate [column slice4_pair_nmos $mna 2]
hwire m2 $L(9) [expr {$x_shifter_n1 - 0.15}] [expr {$x_mna_gate + 0.15}]
gate_via slice4_shifter_nmos [gate slice4_shifter_nmos $shifter_nmos 1] $L(9)
gate_via slice4_pair_nmos $x_mna_gate $L(9)

# N2: shifter outputs, sources of MNA, gates of MNB
hwire m2 $L(4) [expr {[column slice4_shifter_pmos $shifter_pmos 2] - 0.15}] [expr {$x_n2_riser + 0.15}]
via1 [column slice4_shifter_pmos $shifter_pmos 2] $L(4)
via1 [column slice4_shifter_nmos $shifter_nmos 2] $L(4)
foreach k {0 1 3 4} {via1 [column slice4_pair_nmos $mna $k] $L(4)}
via2 $x_n2_riser $L(4)
vwire m3 $x_n2_riser $L(4) $L(9)
via2 $x_n2_riser $L(9)
set x_mnb_gate [column slice4_pair_nmos $mnb 2]
hwire m2 $L(9) [expr {$x_n2_riser - 0.15}] [expr {$x_mnb_gate + 0.15}]
gate_via slice4_pair_nmos $x_mnb_gate $L(9)

# PAIR PMOS
# MPB columns: VWL, VWL, OUTB, with the dummy first. MPA columns: OUT, VWL, VWL, with the dummy last.
# The cross-coupling wires are mirror images, OUTB on metal2 and OUT on metal3.
set x_outb [column slice4_pair_pmos $mpb 2]
set x_out [column slice4_pair_pmos $mpa 0]
set x_mpb_gate [gate slice4_pair_pmos $mpb 1]
set x_mpa_gate [gate slice4_pair_pmos $mpa 0]
foreach x [list [column slice4_pair_pmos $mpb 0] [column slice4_pair_pmos $mpb 1] \
        [column slice4_pair_pmos $mpa 1] [column slice4_pair_pmos $mpa 2]] {
    extend_up slice4_pair_pmos $x [expr {$pitch - 0.30}]
}
tie_lower_dummy [column slice4_pair_pmos $mpb 0] [gate slice4_pair_pmos $mpb 0]
tie_lower_dummy [column slice4_pair_pmos $mpa 2] [gate slice4_pair_pmos $mpa 1]

# OUT
set x_mna_out [column slice4_pair_nmos $mna 2]
via1 $x_mna_out $L(3)
hwire m2 $L(3) [expr {$x_mna_out - 0.15}] [expr {$x_out + 0.15}]
vwire m2 $x_out $L(1) $L(3)
via1 $x_out $L(1)
via2 $x_out $L(1)
hwire m3 $L(1) [expr {$x_mpb_gate - 0.15}] [expr {$x_out + 0.15}]
vwire m3 $x_mpb_gate $L(0) $L(1)
via2 $x_mpb_gate $L(0)
hwire m2 $L(0) [expr {$x_mpb_gate - 0.33}] [expr {$x_mpb_gate + 0.15}]
line_via1 $x_mpb_gate $L(0)

# OUTB
# OUTB runs under the pair and MP1 on level 0, over MP2 on level 9 to MN1's upper gate contact, and
# back down to MNH's drain, because X takes the gate line of MP2 on metal1.
set x_mnb_outb [column slice4_pair_nmos $mnb 2]
set x_outb_drop [expr {$x_outb + 0.15}]
set x_mp1_x [column slice4_driver_mp1 $mp1 1]
set x_mnh_drain [column slice4_driver_mnh $mnh 0]
set x_outb_up $x_mp1_x
set x_outb_down [expr {[right_edge slice4_driver_mn1 $mn1] + 0.30}]
via1 $x_mnb_outb $L(1)
via1 $x_outb $L(1)
hwire m2 $L(1) [expr {$x_mnb_outb - 0.15}] [expr {$x_outb_drop + 0.15}]
vwire m2 $x_outb_drop $L(0) $L(1)
hwire m2 $L(0) [expr {$x_outb_drop - 0.15}] [expr {$x_outb_up + 0.15}]
line_via1 $x_mpa_gate $L(0)
line_via1 [gate slice4_driver_mp1 $mp1 0] $L(0)
foreach x [list $x_outb_up $x_outb_down] {
    via2 $x $L(0)
    vwire m3 $x $L(0) $L(9)
    via2 $x $L(9)
}
set x_mn1_gate [gate slice4_driver_mn1 $mn1 0]
hwire m2 $L(9) [expr {$x_outb_up - 0.15}] [expr {$x_outb_down + 0.15}]
gate_via slice4_driver_mn1 $x_mn1_gate $L(9)
hwire m2 $L(0) [expr {$x_outb_down - 0.15}] [expr {$x_mnh_drain + 0.15}]
extend_down $x_mnh_drain [expr {$L(0) - 0.105}]
line_via1 $x_mnh_drain $L(0)

# DRIVER
# MP1: VWL, X. MP2: WL on even columns, VWL on odd. MN1: X, VSS. MNH: OUTB, VSS. MN2: WL, VSS, WL.
extend_up slice4_driver_mp1 [column slice4_driver_mp1 $mp1 0] [expr {$pitch - 0.30}]
foreach k {1 3 5 7} {extend_up slice4_driver_mp2 [column slice4_driver_mp2 $mp2 $k] [expr {$pitch - 0.30}]}
extend_down [column slice4_driver_mn1 $mn1 1] 0.50
extend_down [column slice4_driver_mnh $mnh 1] 0.50
extend_down [column slice4_driver_mn2 $mn2 1] 0.50

# X
set x_mn1_x [column slice4_driver_mn1 $mn1 0]
set x_x_drop [expr {$x_mp1_x + 0.60}]
extend_up slice4_driver_mp1 $x_mp1_x [expr {$L(4) + 0.19}]
via1 $x_mp1_x $L(4)
via1 $x_mn1_x $L(4)
hwire m2 $L(4) [expr {$x_mp1_x - 0.15}] [expr {$x_mn1_x + 0.15}]
vwire m2 $x_x_drop $L(0) $L(4)
line_via1 $x_x_drop $L(0)
low_line [expr {$x_x_drop - 0.145}] [expr {[gate slice4_driver_mp2 $mp2 0] + 0.1}]
set x_mn2_gate [column slice4_driver_mn2 $mn2 1]
hwire m2 $L(7) [expr {$x_mn1_x - 0.15}] [expr {$x_mn2_gate + 0.15}]
via1 $x_mn1_x $L(7)
via1 $x_mn2_gate $L(7)

# WL
# The wordline leaves on 0.9 um of metal2, with two cuts on every drain strip of MP2 and MN2.
hwire m2 $y_wl [expr {[column slice4_driver_mp2 $mp2 0] - 0.15}] $row_width $wl_width
foreach k {0 2 4 6 8} {strip_vias [column slice4_driver_mp2 $mp2 $k] $y_wl}
foreach k {0 2} {strip_vias [column slice4_driver_mn2 $mn2 $k] $y_wl}

# HOLD
gate_via slice4_driver_mnh $bus(hold) $L(5)
stack $bus(hold) $L(5) 2 4

# SLICE
# Rows alternate in orientation, so that each VDD and VWL rail and each VSS rail serves two rows and
# both edges of the slice are VSS. Rails, tie strips and supply stacks on a row edge belong to the
# slice, and those on the slice's edges are centred on them, so slices stack with the same shapes
# on each shared edge.
load ridvane_slice4 -silent
set rows 4
set height [expr {$rows * $pitch}]

proc row_base {row} {
    global pitch
    return [expr {($row + ($row & 1)) * $pitch}]
}

# row coordinate to slice coordinate
proc row_y {row y} {
    set base [row_base $row]
    return [expr {$row & 1 ? $base - $y : $base + $y}]
}

for {set row 0} {$row < $rows} {incr row} {
    set base [row_base $row]
    box values [um 0] [um $base] [um 0] [um $base]
    if {$row & 1} {getcell slice4_row v child 0 0} else {getcell slice4_row child 0 0}
}

# WELLS
set lv_well {8.74 14.30}
rect nwell [lindex $lv_well 0] 0 [lindex $lv_well 1] $height
rect nwell $well_left 0 $well_right $height

# RAILS AND TIE STRIPS
# Substrate ties under every VSS rail, well ties under every VDD and VWL rail
for {set edge 0} {$edge <= $rows} {incr edge 2} {
    set y [expr {$edge * $pitch}]
    rect m1 0 [expr {$y - $vss_half}] $row_width [expr {$y + $vss_half}]
    set y1 [expr {$y - $tap_half}]
    set y2 [expr {$y + $tap_half}]
    tap psd psc 4.20 $y1 8.10 $y2
    tap psd psc 14.90 $y1 16.90 $y2
    tap hvpsd hvpsc [expr {$mna - 1.81}] $y1 [expr {$well_left - 0.65}] $y2
    tap hvpsd hvpsc [expr {$well_right + 0.65}] $y1 [expr {$row_width - 0.10}] $y2
}
for {set edge 1} {$edge < $rows} {incr edge 2} {
    set y [expr {$edge * $pitch}]
    rect m1 9.00 [expr {$y - $upper_half}] 14.10 [expr {$y + $upper_half}]
    rect m1 [expr {$well_left + 0.40}] [expr {$y - $upper_half}] [expr {$well_right - 0.40}] [expr {$y + $upper_half}]
    set y1 [expr {$y - $well_tap_half}]
    set y2 [expr {$y + $well_tap_half}]
    tap nsd nsc 9.30 $y1 13.80 $y2
    tap hvnsd hvnsc [expr {$well_left + 0.65}] $y1 [expr {$well_right - 0.65}] $y2
}

# SUPPLY LINES
# Vertical lines on metal4 reach half a rail past the slice's edges. A2 and A3 stay inside the
# slice and leave by pins on its left edge.
array set line {A2 0.60 A3 1.20 A0T 1.80 A0C 2.40 A1T 3.00 A1C 3.60}
foreach name {A0T A0C A1T A1C} {vwire m4 $line($name) 0 $height}
foreach name {A2 A3} {vwire m4 $line($name) 0.50 [expr {$height - 0.50}]}
array set bus_width {vss_left 1.2 vdd 1.2 vwl_left 1.2 vwl 1.6 vss_right 1.6}
foreach name {vss_left vdd vwl_left vwl vss_right} {
    vwire m4 $bus($name) [expr {-$vss_half}] [expr {$height + $vss_half}] $bus_width($name)
}
vwire m4 $bus(hold) 0 $height 0.3

# Stacks of three by three cuts at each VSS line and four by three at the driver's, two rows of cuts
# at each VDD and VWL line
for {set edge 0} {$edge <= $rows} {incr edge 2} {
    set y [expr {$edge * $pitch}]
    supply_stack $bus(vss_left) $y 3 3
    supply_stack $bus(vss_right) $y 4 3
}
for {set edge 1} {$edge < $rows} {incr edge 2} {
    set y [expr {$edge * $pitch}]
    supply_stack $bus(vdd) $y 3 2
    supply_stack $bus(vwl_left) $y 3 2
    supply_stack $bus(vwl) $y 4 2
}

# ROW INPUTS
# A from A0C or A0T, B from A1C or A1T, C from A2, D from A3
for {set row 0} {$row < $rows} {incr row} {
    set a [expr {$row & 1 ? "A0T" : "A0C"}]
    set b [expr {$row & 2 ? "A1T" : "A1C"}]
    foreach name [list $a $b A2 A3] level {5 6 7 8} {
        set y [row_y $row $L($level)]
        hwire m2 $y [expr {$line($name) - 0.15}] $input_start
        stack $line($name) $y 2 4
    }
}

set pin_y(A2) [row_y 1 $L(2)]
set pin_y(A3) [row_y 2 $L(2)]
foreach name {A2 A3} {
    hwire m3 $pin_y($name) 0 [expr {$line($name) + 0.15}]
    via3 $line($name) $pin_y($name)
}

# PORT LABELS
proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

set top [expr {$height - 0.5}]
set ports {}
lappend ports [list VDD m4 [expr {$bus(vdd) - 0.6}] [expr {$bus(vdd) + 0.6}]]
lappend ports [list VWL m4 [expr {$bus(vwl) - 0.8}] [expr {$bus(vwl) + 0.8}]]
lappend ports [list VSS m4 [expr {$bus(vss_left) - 0.6}] [expr {$bus(vss_left) + 0.6}]]
foreach name {A0T A0C A1T A1C} {lappend ports [list $name m4 [expr {$line($name) - 0.15}] [expr {$line($name) + 0.15}]]}
lappend ports [list HOLD m4 [expr {$bus(hold) - 0.15}] [expr {$bus(hold) + 0.15}]]
foreach port $ports {
    lassign $port name layer x1 x2
    port_label $name $layer $x1 [expr {$top - 0.3}] $x2 $top
}
foreach name {A2 A3} {
    port_label $name m3 0 [expr {$pin_y($name) - 0.15}] 0.3 [expr {$pin_y($name) + 0.15}]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row $y_wl]
    port_label WL$row m2 [expr {$row_width - 0.3}] [expr {$y - 0.15}] $row_width [expr {$y + 0.15}]
}

# OUTPUT
select top cell
puts "ridvane_slice4: row pitch [format %.2f $pitch] um, [format %.2f $row_width] x [format %.2f $height] um, area [format %.0f [expr {$row_width * $height}]] um2"
gds write ridvane_slice4.gds
quit -noprompt
