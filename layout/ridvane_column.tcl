# The slice is read back from its GDS as it was signed off, so the column holds exactly that drawing.
gds readonly true
gds read ridvane_slice4.gds

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc at {name dy} {
    global place
    lassign $place($name) x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
}

# SLICE PORTS
# Each port of the slice, by its label box in the slice's own coordinates
load ridvane_slice4 -silent
box values 0 0 0 0
set slice_ports {VDD VWL VSS A0T A0C A1T A1C HOLD A2 A3 WL0 WL1 WL2 WL3}
foreach name $slice_ports {
    findlabel $name
    set place($name) [box values]
}

# SLICES
# Rows 0 and 1 of a slice mirror about their shared VWL rail at one pitch, so the pitch is the mean
# of their wordline heights. Four slices abut unmirrored, each sharing the VSS rail on its edges
# with the next, so the wordlines keep their order up the column. A2 and A3 are wired as the rows
# of the macro wire them.
lassign [at WL0 0] x1 y1 x2 y2
lassign [at WL1 0] x3 y3 x4 y4
set pitch [expr {($y1 + $y2 + $y3 + $y4) / 4.0}]
set slice_height [expr {4 * $pitch}]
set slices {{A2C A3C} {A2T A3C} {A2C A3T} {A2T A3T}}
load ridvane_column -silent
for {set slice 0} {$slice < 4} {incr slice} {
    box values 0 [um [expr {$slice * $slice_height}]] 0 [um [expr {$slice * $slice_height}]]
    getcell ridvane_slice4 child 0 0
}
set column_height [expr {4 * $slice_height}]

# PREDECODED LINES BESIDE THE COLUMN
array set line {A2C -0.60 A2T -1.20 A3C -1.80 A3T -2.40}
foreach name {A2C A2T A3C A3T} {
    rect m4 [expr {$line($name) - 0.15}] 0 [expr {$line($name) + 0.15}] $column_height
}
for {set slice 0} {$slice < 4} {incr slice} {
    set dy [expr {$slice * $slice_height}]
    foreach input {A2 A3} name [lindex $slices $slice] {
        lassign [at $input $dy] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        rect m3 [expr {$line($name) - 0.15}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        rect via3 [expr {$line($name) - 0.10}] [expr {$y - 0.10}] [expr {$line($name) + 0.10}] [expr {$y + 0.10}]
    }
}

# PORTS
set top [expr {$column_height - 0.5}]
foreach name {A2C A2T A3C A3T} {
    pin $name m4 [expr {$line($name) - 0.15}] [expr {$top - 0.3}] [expr {$line($name) + 0.15}] $top
}
foreach name {VDD VWL VSS A0T A0C A1T A1C HOLD} {
    pin $name m4 {*}[at $name [expr {3 * $slice_height}]]
}
for {set slice 0} {$slice < 4} {incr slice} {
    for {set row 0} {$row < 4} {incr row} {
        pin WL[expr {4 * $slice + $row}] m2 {*}[at WL$row [expr {$slice * $slice_height}]]
    }
}

# OUTPUT
box values 0 0 0 0
select top cell
lassign [box values] x1 y1 x2 y2
puts "ridvane_column: row pitch [format %.2f $pitch] um, [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
gds write ridvane_column.gds
quit -noprompt
