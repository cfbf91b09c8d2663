# GEOMETRY HELPERS
# Coordinates are in um. Row coordinates have the VSS rail at y = 0.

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

# Via cuts are drawn as Magic's 0.2 um contact boxes, inside metal pads.
proc via {cut lower upper x y {lower_w 0.26} {lower_h 0.30}} {
    rect $lower [expr {$x - $lower_w / 2}] [expr {$y - $lower_h / 2}] [expr {$x + $lower_w / 2}] [expr {$y + $lower_h / 2}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y {m1_w 0.26} {m1_h 0.30}} {via via1 m1 m2 $x $y $m1_w $m1_h}
proc via2 {x y} {via via2 m2 m3 $x $y 0.30 0.30}
proc via3 {x y} {via via3 m3 m4 $x $y 0.30 0.30}

# A via1 on a horizontal metal1 line at the gate contact level.
proc line_via1 {x y} {via1 $x $y 0.29 0.21}

# Metal pads inside a stack are widened to the minimum metal area.
proc stack {x y from to} {
    if {$from <= 1 && $to >= 2} {via1 $x $y 0.30 0.30}
    if {$from <= 2 && $to >= 3} {via2 $x $y}
    if {$from <= 3 && $to >= 4} {via3 $x $y}
    for {set level [expr {max($from, 2)}]} {$level < $to} {incr level} {
        hwire m$level $y [expr {$x - 0.26}] [expr {$x + 0.26}]
    }
}

# Substrate and well taps: diffusion with a row of contacts 0.07 inside it
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# DEVICES
# Each device is a cell drawn by the kit's generator. The generator draws at the cell origin and
# shifts the diffusion by 0.095 um away from the side that carries the gate contacts.

set pitch 6.7               ;# row pitch, set by the 5 um fingers of the output PMOS
set diff_bottom 1.0         ;# every diffusion starts here in a row
set gate_low 0.78           ;# gate contacts on the lower side
set m1_pc_half 0.08         ;# half height of metal1 on a gate contact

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

# TRACK LEVELS
# Metal2 tracks run along the row, 0.52 um apart.
for {set k 1} {$k <= 10} {incr k} {set L($k) [expr {1.30 + 0.52 * ($k - 1)}]}
set rail_top 0.30           ;# VSS rail, metal1, 0 to 0.30
set upper_rail 6.31         ;# centre of the VDD and VWL rails, metal1, 0.30 wide

# DEVICE CELLS
device_cell slice4_nand_nmos lv_nmos 2.0 4 top
device_cell slice4_nand_pmos lv_pmos 1.0 4 top
device_cell slice4_shifter_pmos lv_pmos 2.0 2 bottom
device_cell slice4_shifter_nmos lv_nmos 4.0 2 top
device_cell slice4_pair_nmos hv_nmos 3.0 2 top 1
device_cell slice4_pair_pmos hv_pmos 0.6 1 bottom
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
set mna [place slice4_pair_nmos 17.92]
set mnb [place slice4_pair_nmos 20.88]
set mpb [place slice4_pair_pmos 24.24]
set mpa [place slice4_pair_pmos 26.17]
set mp1 [place slice4_driver_mp1 28.40]
set mp2 [place slice4_driver_mp2 30.60]
set mn1 [place slice4_driver_mn1 39.00]
set mnh [place slice4_driver_mnh 41.30]
set mn2 [place slice4_driver_mn2 43.23]

set row_width 47.40
set bus(vss_left) 4.60
set bus(vdd) [column slice4_nand_pmos $nand_pmos 2]
set bus(vwl) 27.80
set bus(hold) [gate slice4_driver_mnh $mnh 0]
set bus(vss_right) 46.30
set input_start 3.90

set x_y_riser 14.85         ;# Y rises to the shifter NMOS gate
set x_outb_riser 27.80      ;# OUTB reaches the lower gates of MPA and MP1
set x_x_riser 30.00         ;# X reaches the lower gate strap of MP2
set x_outb_drop 40.70       ;# OUTB drops to the drain of MNH

# WELLS AND TAPS
rect nwell 8.74 0 14.30 $pitch
rect nwell 23.54 0 38.30 $pitch
tap psd psc 5.60 0 8.10 $rail_top
tap psd psc 15.20 0 16.80 $rail_top
tap hvpsd hvpsc 39.00 0 45.20 $rail_top
tap nsd nsc 9.30 [expr {$upper_rail - 0.15}] 13.80 [expr {$upper_rail + 0.15}]

# The VWL well tap sits beside MPA rather than under the rail, because a thick-oxide tie needs
# 0.62 um of well around it and the well ends 0.24 um above the rail at the slice's top edge.
tap hvnsd hvnsc 27.55 3.70 28.05 5.20
rect m1 [expr {[column slice4_pair_pmos $mpa 1] - 0.13}] 3.70 28.05 5.20

# RAILS
rect m1 0 0 $row_width $rail_top
hwire m1 $upper_rail 9.00 14.10
hwire m1 $upper_rail 23.90 38.00

# NAND4
# The NMOS stack runs from Y on the left to VSS on the right, gates A to D in that order.
set x_nand_nmos_y [column slice4_nand_nmos $nand_nmos 0]
extend_down [column slice4_nand_nmos $nand_nmos 4] $rail_top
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
line_via1 $bus(vdd) $gate_low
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
extend_up slice4_shifter_pmos [column slice4_shifter_pmos $shifter_pmos 1] [expr {$upper_rail - 0.15}]
extend_down [column slice4_shifter_nmos $shifter_nmos 1] $rail_top
set x_shifter_n1 [column slice4_shifter_nmos $shifter_nmos 0]
extend_down $x_shifter_n1 [expr {$gate_low - $m1_pc_half}]
low_line [gate slice4_shifter_pmos $shifter_pmos 1] [expr {$x_shifter_n1 + 0.13}]

# N1
set x_mnb_n1 [column slice4_pair_nmos $mnb 1]
hwire m2 $L(2) [expr {[column slice4_shifter_pmos $shifter_pmos 0] - 0.15}] [expr {$x_mnb_n1 + 0.15}]
via1 [column slice4_shifter_pmos $shifter_pmos 0] $L(2)
via1 $x_shifter_n1 $L(2)
via1 $x_mnb_n1 $L(2)
via2 $x_shifter_n1 $L(2)
vwire m3 $x_shifter_n1 $L(2) $L(9)
via2 $x_shifter_n1 $L(9)
set x_mna_gate [gate slice4_pair_nmos $mna 0]
hwire m2 $L(9) [expr {$x_shifter_n1 - 0.15}] [expr {$x_mna_gate + 0.15}]
gate_via slice4_shifter_nmos [gate slice4_shifter_nmos $shifter_nmos 1] $L(9)
gate_via slice4_pair_nmos $x_mna_gate $L(9)

# N2
set x_mna_n2 [column slice4_pair_nmos $mna 1]
hwire m2 $L(3) [expr {[column slice4_shifter_pmos $shifter_pmos 2] - 0.15}] [expr {$x_mna_n2 + 0.15}]
via1 [column slice4_shifter_pmos $shifter_pmos 2] $L(3)
via1 [column slice4_shifter_nmos $shifter_nmos 2] $L(3)
via1 $x_mna_n2 $L(3)
via2 $x_mna_n2 $L(3)
vwire m3 $x_mna_n2 $L(3) $L(7)
via2 $x_mna_n2 $L(7)
hwire m2 $L(7) [expr {$x_mna_n2 - 0.15}] [expr {$x_mnb_n1 + 0.15}]
via1 $x_mnb_n1 $L(7)

# LEVEL SHIFTER, HIGH SIDE
# MNA columns: OUT, N2, OUT. MNB columns: OUTB, N1, OUTB. MPA and MPB: drain, then VWL.
foreach x [list $mpb $mpa] {extend_up slice4_pair_pmos [column slice4_pair_pmos $x 1] [expr {$upper_rail - 0.15}]}

# OUT
set x_mpa_out [column slice4_pair_pmos $mpa 0]
hwire m2 $L(1) [expr {[column slice4_pair_nmos $mna 0] - 0.15}] [expr {$x_mpa_out + 0.15}]
via1 [column slice4_pair_nmos $mna 0] $L(1)
via1 [column slice4_pair_nmos $mna 2] $L(1)
via1 $x_mpa_out $L(1)
set x_mna_out [column slice4_pair_nmos $mna 2]
extend_down $x_mna_out [expr {$gate_low - $m1_pc_half}]
low_line [expr {$x_mna_out - 0.13}] [gate slice4_pair_pmos $mpb 0]

# OUTB
set x_mpb_outb [column slice4_pair_pmos $mpb 0]
hwire m2 $L(4) [expr {[column slice4_pair_nmos $mnb 0] - 0.15}] [expr {$x_outb_riser + 0.15}]
via1 [column slice4_pair_nmos $mnb 0] $L(4)
via1 [column slice4_pair_nmos $mnb 2] $L(4)
extend_up slice4_pair_pmos $x_mpb_outb [expr {$L(9) + 0.15}]
via1 $x_mpb_outb $L(4)
via1 $x_mpb_outb $L(9)
low_line [gate slice4_pair_pmos $mpa 0] [gate slice4_driver_mp1 $mp1 0]
line_via1 $x_outb_riser $gate_low
vwire m2 $x_outb_riser $gate_low $L(4)
set x_mn1_gate [gate slice4_driver_mn1 $mn1 0]
hwire m2 $L(9) [expr {$x_mpb_outb - 0.15}] [expr {$x_outb_drop + 0.15}]
gate_via slice4_driver_mn1 $x_mn1_gate $L(9)
via2 $x_outb_drop $L(9)
vwire m3 $x_outb_drop $L(1) $L(9)
via2 $x_outb_drop $L(1)
set x_mnh_drain [column slice4_driver_mnh $mnh 0]
hwire m2 $L(1) [expr {$x_outb_drop - 0.15}] [expr {$x_mnh_drain + 0.15}]
via1 $x_mnh_drain $L(1)

# DRIVER
# MP1: X, VWL. MP2: WL on even columns, VWL on odd. MN1: X, VSS. MNH: OUTB, VSS. MN2: WL, VSS, WL.
extend_up slice4_driver_mp1 [column slice4_driver_mp1 $mp1 1] [expr {$upper_rail - 0.15}]
foreach k {1 3 5 7} {extend_up slice4_driver_mp2 [column slice4_driver_mp2 $mp2 $k] [expr {$upper_rail - 0.15}]}
extend_down [column slice4_driver_mn1 $mn1 1] $rail_top
extend_down [column slice4_driver_mnh $mnh 1] $rail_top
extend_down [column slice4_driver_mn2 $mn2 1] $rail_top

# X
set x_mp1_x [column slice4_driver_mp1 $mp1 0]
set x_mn1_x [column slice4_driver_mn1 $mn1 0]
hwire m2 $L(2) [expr {$x_mp1_x - 0.15}] [expr {$x_mn1_x + 0.15}]
via1 $x_mp1_x $L(2)
via1 $x_mn1_x $L(2)
low_line [expr {$x_x_riser - 0.145}] [expr {[gate slice4_driver_mp2 $mp2 0] + 0.1}]
line_via1 $x_x_riser $gate_low
vwire m2 $x_x_riser $gate_low $L(2)
set x_mn2_gate [column slice4_driver_mn2 $mn2 1]
hwire m2 $L(7) [expr {$x_mn1_x - 0.15}] [expr {$x_mn2_gate + 0.15}]
via1 $x_mn1_x $L(7)
via1 $x_mn2_gate $L(7)

# WL
hwire m2 $L(3) [expr {[column slice4_driver_mp2 $mp2 0] - 0.15}] $row_width
foreach k {0 2 4 6 8} {via1 [column slice4_driver_mp2 $mp2 $k] $L(3)}
via1 [column slice4_driver_mn2 $mn2 0] $L(3)
via1 [column slice4_driver_mn2 $mn2 2] $L(3)

# HOLD
gate_via slice4_driver_mnh $bus(hold) $L(5)
stack $bus(hold) $L(5) 2 4

# SUPPLY TAPS
foreach name {vss_left vss_right} {stack $bus($name) [expr {$rail_top / 2}] 1 4}
stack $bus(vdd) $upper_rail 1 4
stack $bus(vwl) $upper_rail 1 4

# SLICE
load ridvane_slice4 -silent
set rows 4
set height [expr {$rows * $pitch}]
for {set row 0} {$row < $rows} {incr row} {
    box values [um 0] [um [expr {$row * $pitch}]] [um 0] [um [expr {$row * $pitch}]]
    getcell slice4_row child 0 0
}

# Vertical lines on metal4. A2 and A3 stay inside the slice and leave by pins on its left edge.
array set line {A2 0.60 A3 1.20 A0T 1.80 A0C 2.40 A1T 3.00 A1C 3.60}
foreach name {A0T A0C A1T A1C} {vwire m4 $line($name) 0 $height}
foreach name {A2 A3} {vwire m4 $line($name) 0.50 [expr {$height - 0.50}]}
vwire m4 $bus(vss_left) 0 $height 1.0
vwire m4 $bus(vss_right) 0 $height 1.0
vwire m4 $bus(vdd) 0 $height 1.0
vwire m4 $bus(vwl) 0 $height 1.0
vwire m4 $bus(hold) 0 $height 0.3

# Row inputs: A from A0C or A0T, B from A1C or A1T, C from A2, D from A3
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $pitch}]
    set a [expr {$row & 1 ? "A0T" : "A0C"}]
    set b [expr {$row & 2 ? "A1T" : "A1C"}]
    foreach name [list $a $b A2 A3] level {5 6 7 8} {
        set y [expr {$base + $L($level)}]
        hwire m2 $y [expr {$line($name) - 0.15}] $input_start
        stack $line($name) $y 2 4
    }
}

foreach name {A2 A3} row {1 2} {
    set y [expr {$row * $pitch + $L(2)}]
    hwire m3 $y 0 [expr {$line($name) + 0.15}]
    via3 $line($name) $y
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
lappend ports [list VDD m4 [expr {$bus(vdd) - 0.5}] [expr {$bus(vdd) + 0.5}]]
lappend ports [list VWL m4 [expr {$bus(vwl) - 0.5}] [expr {$bus(vwl) + 0.5}]]
lappend ports [list VSS m4 [expr {$bus(vss_left) - 0.5}] [expr {$bus(vss_left) + 0.5}]]
foreach name {A0T A0C A1T A1C} {lappend ports [list $name m4 [expr {$line($name) - 0.15}] [expr {$line($name) + 0.15}]]}
foreach port $ports {
    lassign $port name layer x1 x2
    port_label $name $layer $x1 [expr {$top - 0.3}] $x2 $top
}
foreach name {A2 A3} row {1 2} {
    set y [expr {$row * $pitch + $L(2)}]
    port_label $name m3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
}
port_label HOLD m4 [expr {$bus(hold) - 0.15}] [expr {$top - 0.3}] [expr {$bus(hold) + 0.15}] $top
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch + $L(3)}]
    port_label WL$row m2 [expr {$row_width - 0.3}] [expr {$y - 0.15}] $row_width [expr {$y + 0.15}]
}

# OUTPUT
select top cell
puts "ridvane_slice4: row pitch [format %.2f $pitch] um, [format %.2f $row_width] x [format %.2f $height] um, area [format %.0f [expr {$row_width * $height}]] um2"
gds write ridvane_slice4.gds
quit -noprompt
