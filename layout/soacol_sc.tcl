# soacol_sc layout

# Start from an empty cell, because a saved copy refers to generated cells that are never written
file delete -force soacol_sc.mag
drc off
snap internal
load soacol_sc

# Paint boxes and wires, coordinates in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint one cut between two metals, metals first so that the cut stays on top
proc via {level x y} {
    set below [list m1 m2 m3 m4]
    set lower [lindex $below [expr {$level - 1}]]
    set upper m[expr {$level + 1}]
    pad $lower $x $y 0.2
    pad $upper $x $y 0.2
    pad via$level $x $y 0.1
}

# Stack cuts from one metal up to another
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Join Metal5 to TopMetal1
proc topvia1 {x y} {
    pad m5 $x $y 0.31
    pad m6 $x $y 0.82
    pad via5 $x $y 0.31
}

# Join TopMetal1 to TopMetal2
proc topvia2 {x y} {
    pad m6 $x $y 1.0
    pad m7 $x $y 1.0
    pad via6 $x $y 0.95
}

# Draw straight wires of a given width
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Label a port on metal
proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a generated device with its channel centre at x y
proc place {name x y} {
    set def [instance list celldef $name]
    load $def
    select top cell
    set bbox [box values]
    findlabel D
    set centre [lindex [box values] 1]
    load soacol_sc
    select cell $name
    move to [expr {$x + [lindex $bbox 0]}]um [expr {$y + [lindex $bbox 1] - $centre}]um
    select clear
}

# Move the poly contacts out so that small devices keep metal spacing
proc fet {name model width x y topc botc} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $width l 0.13 nf 1 \
        topc $topc botc $botc gate_to_polycont 0.4
    place $name $x $y
}

# Find a gate contact's offset from the channel centre
proc gate_y {width} {
    expr {max($width, 0.3) / 2.0 + 0.4}
}

# Run source and drain out to verticals one um either side
proc sd_stub {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 1.15}] [expr {$y - 0.15}] [expr {$x - 0.2}] [expr {$y + 0.15}]
        rect $layer [expr {$x + 0.2}] [expr {$y - 0.15}] [expr {$x + 1.15}] [expr {$y + 0.15}]
    }
}

# Set the unit pitch and the array origin
set pitch 9.91
set half 4.655
set array_y 10.7

proc unit_x {i} { expr {$::half + ($i + 1) * $::pitch} }
proc unit_y {j} { expr {$::array_y + $::half + ($j + 1) * $::pitch} }

# Set the rows of the switch block
set y_lower1 0.6
set y_lower2 1.2
set y_vss 2.2
set y_n 4.0
set y_col 5.4
set y_vref 6.0
set y_signal 6.6
set y_p 8.2
set y_vdd 10.7
set y_upper1 12.0
set y_upper2 12.6

set column_x0 21.34
proc column {k} { expr {$::column_x0 + 4.0 * ($k - 1)} }
set x_gap [expr {([unit_x 2] + [unit_x 3]) / 2.0}]

# Place the unit capacitors, s for Cs, f for Cf and d for a dummy, bottom row first.
# Cs and Cf share their centroid on the centre dummy.
set rows {
    {d d d d d d d d d}
    {d d f s s f s d d}
    {d s s s d s f s d}
    {d d f s s f s d d}
    {d d d d d d d d d}
}

for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 9} {incr col} {
        set kind [lindex $rows $row $col]
        set i [expr {$col - 1}]
        set j [expr {$row - 1}]
        set name C${kind}_${col}_${row}
        set unit($i,$j) $kind
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w 8.11 l 8.11
        select cell $name
        move to [expr {[unit_x $i] - $half}]um [expr {[unit_y $j] - $half}]um
        select clear
    }
}

# Join neighbouring units on both plates where they share a net
proc bridge {i1 j1 i2 j2 layer width} {
    set x1 [unit_x $i1]
    set y1 [unit_y $j1]
    set x2 [unit_x $i2]
    set y2 [unit_y $j2]
    set w [expr {$width / 2.0}]
    if {$j1 == $j2} {
        rect $layer [expr {$x1 + 3.0}] [expr {$y1 - $w}] [expr {$x2 - 3.0}] [expr {$y1 + $w}]
    } else {
        rect $layer [expr {$x1 - $w}] [expr {$y1 + 3.0}] [expr {$x1 + $w}] [expr {$y2 - 3.0}]
    }
}

proc is_active {i j} {
    expr {[info exists ::unit($i,$j)] && $::unit($i,$j) ne "d"}
}

# Join the dummy ring on both plates
for {set i -1} {$i < 7} {incr i} {
    foreach j {-1 3} {
        bridge $i $j [expr {$i + 1}] $j m5 2.0
        bridge $i $j [expr {$i + 1}] $j m6 1.64
    }
}
for {set j -1} {$j < 3} {incr j} {
    foreach i {-1 7} {
        bridge $i $j $i [expr {$j + 1}] m5 2.0
        bridge $i $j $i [expr {$j + 1}] m6 1.64
    }
}
foreach {i j i2 j2} {0 -1 0 0  6 -1 6 0  0 2 0 3  6 2 6 3} {
    bridge $i $j $i2 $j2 m5 2.0
    bridge $i $j $i2 $j2 m6 1.64
}

# Join the summing node's top plates
for {set j 0} {$j < 3} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        if {[is_active $i $j] && [is_active [expr {$i + 1}] $j]} {
            bridge $i $j [expr {$i + 1}] $j m6 1.64
        }
    }
}
foreach i {1 5} {
    bridge $i 0 $i 1 m6 1.64
    bridge $i 1 $i 2 m6 1.64
}

# Tie the centre dummy's top plate over the array on TopMetal2
topvia2 [unit_x 3] [unit_y 1]
topvia2 [unit_x 3] [unit_y 3]
vwire m7 [unit_x 3] [unit_y 1] [unit_y 3] 2.0

# Tie the ring's top plates to its bottom plates at the lower left corner
set corner_x [unit_x -1]
set tie_y [expr {$array_y - 0.9}]
vwire m6 $corner_x $tie_y [unit_y -1] 1.64
rect m5 [expr {$corner_x - 0.82}] [expr {$tie_y - 0.31}] [expr {$corner_x + 0.82}] [expr {$array_y + 0.1}]
topvia1 $corner_x $tie_y
stack $corner_x $tie_y 4 5
vwire m4 $corner_x $y_vss $tie_y 0.6
stack $corner_x $y_vss 1 4

# Drop the bottom plates to Metal4 tracks under each column
set sample_y [expr {[unit_y -1] + 1.5}]
set output_y [expr {[unit_y -1] - 1.5}]
for {set i 0} {$i < 7} {incr i} {
    set x [unit_x $i]
    set sample_top ""
    set output_top ""
    for {set j 0} {$j < 3} {incr j} {
        switch $unit($i,$j) {
            s { set sample_top $j; via 4 [expr {$x - 1.5}] [unit_y $j] }
            f { set output_top $j; via 4 [expr {$x + 1.5}] [unit_y $j] }
        }
    }
    if {$sample_top ne ""} {
        vwire m4 [expr {$x - 1.5}] $sample_y [unit_y $sample_top] 0.6
        via 3 [expr {$x - 1.5}] $sample_y
    }
    if {$output_top ne ""} {
        vwire m4 [expr {$x + 1.5}] $output_y [unit_y $output_top] 0.6
        via 3 [expr {$x + 1.5}] $output_y
    }
}
hwire m3 $sample_y [expr {[unit_x 0] - 1.8}] [expr {[unit_x 6] - 1.2}] 0.6
hwire m3 $output_y [expr {[unit_x 1] + 1.2}] [expr {[unit_x 5] + 1.8}] 0.6

# Tie the centre dummy's bottom plate to the ring
set x [expr {[unit_x 3] + 1.5}]
via 4 $x [unit_y 1]
via 4 $x [expr {[unit_y -1] + 3.5}]
vwire m4 $x [expr {[unit_y -1] + 3.5}] [unit_y 1] 0.6

# Bring the sample and output plates down to the switch channel
set x_sample [expr {[column 2] + 2.0}]
set x_output [expr {[column 8] + 2.0}]
vwire m4 $x_sample $y_signal $sample_y 0.6
via 3 $x_sample $sample_y
via 3 $x_sample $y_signal
vwire m4 $x_output $y_signal $output_y 0.6
via 3 $x_output $output_y
via 3 $x_output $y_signal

# Bring the summing node out over the ring and down to the channel.
# TopMetal1 cannot pass between two ring pads and keep its spacing, so the exit climbs to TopMetal2.
set land_y 7.4
set exit_y 8.86
topvia2 $x_gap [unit_y 0]
rect m6 [expr {$x_gap - 3.0}] [expr {[unit_y 0] - 1.0}] [expr {$x_gap + 3.0}] [expr {[unit_y 0] + 1.0}]
topvia2 $x_gap $exit_y
vwire m7 $x_gap $exit_y [unit_y 0] 2.0
rect m6 [expr {$x_gap - 1.0}] [expr {$land_y - 0.63}] [expr {$x_gap + 1.0}] [expr {$exit_y + 0.95}]
topvia1 $x_gap $land_y
via 4 $x_gap $land_y
vwire m4 $x_gap $y_signal $land_y 0.6
via 3 $x_gap $y_signal

# Draw the supply rails with their substrate and well ties
set rail_x1 [expr {[unit_x -1] - 0.5}]
set rail_x2 [expr {[column 10] + 1.6}]
set block_x1 [expr {[column 1] - 1.6}]
rect psd $block_x1 [expr {$y_vss - 0.4}] $rail_x2 [expr {$y_vss + 0.4}]
rect psc [expr {$block_x1 + 0.07}] [expr {$y_vss - 0.33}] [expr {$rail_x2 - 0.07}] [expr {$y_vss + 0.33}]
hwire m1 $y_vss $rail_x1 $rail_x2 0.8
rect nwell [expr {$block_x1 - 0.3}] [expr {$y_p - 1.31}] [expr {$rail_x2 + 0.3}] [expr {$y_vdd + 0.8}]
rect nsd $block_x1 [expr {$y_vdd - 0.4}] $rail_x2 [expr {$y_vdd + 0.4}]
rect nsc [expr {$block_x1 + 0.07}] [expr {$y_vdd - 0.33}] [expr {$rail_x2 - 0.07}] [expr {$y_vdd + 0.33}]
hwire m1 $y_vdd $block_x1 $rail_x2 0.8

# Place the switch and inverter columns.
# The reset inverter's upper gate contact carries reset to the upper track for the PMOS dummy.
# column name kind pmos_w nmos_w pmos_gate nmos_gate drain source
set columns {
    1  line   inv 1    0.5  -        y_lower1 {y_upper1}          supply
    2  line   tg  1    1    y_upper1 y_lower1 {y_signal}          y_col
    3  parked tg  2    1    y_upper1 y_lower1 {y_signal}          y_vref
    4  cal    inv 1    0.5  -        y_lower1 {y_upper1}          supply
    5  cal    tg  0.6  0.3  y_upper1 y_lower1 {y_signal}          y_vref
    6  dummy  tg  0.3  0.15 y_upper1 y_lower2 {y_signal}          y_signal
    7  reset  tg  0.6  0.3  y_upper2 y_lower1 {y_signal}          y_signal
    8  reset  inv 1    0.5  y_upper1 y_lower1 {y_upper2 y_lower2} supply
    9  preset tg  2    1    y_upper1 y_lower1 {y_signal}          y_vref
    10 preset inv 1    0.5  -        y_lower1 {y_upper1}          supply
}

foreach {k name kind pmos_w nmos_w pmos_gate nmos_gate drain source} $columns {
    set x [column $k]
    if {$kind eq "inv"} {
        set upper [expr {$pmos_gate ne "-"}]
        fet Minvp_$name sg13_lv_pmos $pmos_w $x $y_p $upper 1
        fet Minvn_$name sg13_lv_nmos $nmos_w $x $y_n 1 1
        vwire m2 $x [expr {$y_n + [gate_y $nmos_w]}] [expr {$y_p - [gate_y $pmos_w]}] 0.2
    } else {
        fet M${name}_p sg13_lv_pmos $pmos_w $x $y_p 1 0
        fet M${name}_n sg13_lv_nmos $nmos_w $x $y_n 0 1
    }
    sd_stub $x $y_p
    sd_stub $x $y_n

    # Take the gates to their control tracks
    if {$pmos_gate ne "-"} {
        set y [set $pmos_gate]
        vwire m2 $x [expr {$y_p + [gate_y $pmos_w]}] [expr {$y + 0.15}] 0.2
        via 2 $x $y
    }
    set y [set $nmos_gate]
    vwire m2 $x [expr {$y - 0.15}] [expr {$y_n - [gate_y $nmos_w]}] 0.2
    via 2 $x $y

    # Join the drains and take them to their tracks
    set x_drain [expr {$x - 1.0}]
    set low $y_n
    set high $y_p
    foreach track $drain {
        set y [set $track]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
        via 2 $x_drain $y
    }
    vwire m2 $x_drain [expr {$low - 0.15}] [expr {$high + 0.15}] 0.3

    # Take the sources to the rails or to their track
    set x_source [expr {$x + 1.0}]
    if {$source eq "supply"} {
        vwire m2 $x_source [expr {$y_vss - 0.15}] [expr {$y_n + 0.15}] 0.3
        vwire m2 $x_source [expr {$y_p - 0.15}] [expr {$y_vdd + 0.15}] 0.3
        via 1 $x_source $y_vss
        via 1 $x_source $y_vdd
    } else {
        vwire m2 $x_source [expr {$y_n - 0.15}] [expr {$y_p + 0.15}] 0.3
        via 2 $x_source [set $source]
    }
}

# Draw the control tracks, each over its own columns only
proc track {y x1 x2} {
    hwire m3 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.3
}
track $y_upper1 [expr {[column 1] - 1.0}] [column 2]
track $y_upper1 [column 3] [column 5]
track $y_upper1 [column 6] [column 8]
track $y_upper1 [column 9] [expr {[column 10] - 1.0}]
track $y_upper2 [column 7] [expr {[column 8] - 1.0}]
track $y_lower1 [column 1] [column 2]
track $y_lower1 [column 3] [column 5]
track $y_lower1 [column 7] [column 8]
track $y_lower1 [column 9] [column 10]
track $y_lower2 [column 6] [expr {[column 8] - 1.0}]

# Draw the signal tracks between the rows
track $y_signal [expr {[column 2] - 1.0}] [expr {[column 3] - 1.0}]
track $y_signal [expr {[column 5] - 1.0}] [expr {[column 7] - 1.0}]
track $y_signal [expr {[column 7] + 1.0}] [expr {[column 9] - 1.0}]
track $y_vref [expr {[column 3] + 1.0}] [expr {[column 9] + 1.0}]
track $y_col [expr {[column 2] + 1.0}] [expr {[column 2] + 2.5}]

# Label the ports in symbol order
port_label vdd m1 [column 1] $y_vdd
port_label vss m1 [column 1] $y_vss
port_label col m3 [expr {[column 2] + 2.2}] $y_col
port_label vref m3 [column 4] $y_vref
port_label sum m3 [column 6] $y_signal
port_label out m3 [column 8] $y_signal
port_label reset m3 [column 7] $y_lower1
port_label cal m3 [column 4] $y_lower1
port_label preset m3 [column 10] $y_lower1
port_label line m3 [column 1] $y_lower1

# Write the cell
save soacol_sc
gds write soacol_sc
quit -noprompt
