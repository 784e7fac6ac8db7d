# Soacol trim DAC layout

# Remove the previous build, because load would open it instead of an empty cell
file delete -force soacol_dac.mag soacol_dac.gds
drc off
snap internal
load soacol_dac

# Paint a box given in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a via with its two metal pads, half sizes in um
proc via1 {x y {mx 0.15} {my 0.15} {nx 0.15} {ny 0.15}} {
    rect metal1 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect metal2 [expr {$x - $nx}] [expr {$y - $ny}] [expr {$x + $nx}] [expr {$y + $ny}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y {mx 0.15} {my 0.15} {nx 0.15} {ny 0.15}} {
    rect metal2 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect metal3 [expr {$x - $nx}] [expr {$y - $ny}] [expr {$x + $nx}] [expr {$y + $ny}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack via1 and via2 on one point
proc stack {x y} {
    via1 $x $y 0.15 0.15 0.15 0.25
    via2 $x $y 0.15 0.25
}

# Paint straight wires
proc hline {layer x1 x2 y {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Label a port on top-cell metal
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.08}] [expr {$x + 0.1}] [expr {$y + 0.08}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# List generator, parameters and origin offset from the lower-left corner
set opts {viasrc 0 viadrn 0 viagate 0}
array set shape [list \
    unit   [list sg13_lv_pmos "w 0.5 l 4 nf 1 topc 0 botc 1 $opts" 2.65 0.525] \
    dummy  [list sg13_lv_pmos "w 0.5 l 4 nf 1 topc 1 botc 0 $opts" 2.65 0.655] \
    diode  [list sg13_lv_pmos "w 0.5 l 4 nf 4 topc 1 botc 0 conn_gates 1 $opts" 9.22 0.655] \
    cap    [list sg13_lv_pmos "w 4 l 6 nf 1 topc 1 botc 0 $opts" 3.65 2.405] \
    down   [list sg13_lv_pmos "w 1 l 0.5 nf 1 topc 1 botc 0 $opts" 0.9 0.905] \
    ref    [list sg13_lv_nmos "w 2.3 l 2 nf 1 topc 1 botc 0 $opts" 1.34 1.425] \
    pair   [list sg13_lv_pmos "w 0.5 l 0.13 nf 2 topc 1 botc 0 $opts" 0.97 0.655] \
    invp   [list sg13_lv_pmos "w 0.5 l 0.13 nf 1 topc 1 botc 0 $opts" 0.715 0.655] \
    invn   [list sg13_lv_nmos "w 0.3 l 0.13 nf 1 topc 1 botc 0 $opts" 0.405 0.425] \
]

# Place a device with its own origin at x y
proc place {kind name x y} {
    global shape
    lassign $shape($kind) device params ox oy
    set llx [expr {$x - $ox}]
    set lly [expr {$y - $oy}]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sg13g2::$device $name {*}$params
}

# Set the floorplan
set pitch_x 5.0
set pitch_y 2.3
set x_vbd 20.0
set x_vdd 20.8
set x0 24.0
set y0 2.5
proc xc {c} { global x0 pitch_x; expr {$x0 + $pitch_x * ($c + 1)} }
proc yr {r} { global y0 pitch_y; expr {$y0 + $pitch_y * ($r + 1)} }
proc track {r t} { expr {[yr $r] + 0.095 + 0.45 * $t} }

set strap(unit4) 52.0
set strap(unit3) 52.6
set strap(unit2) 53.2
set strap(unit1) 53.8
set strap(unit0) 54.4
set x_a 55.2
set px 56.7
set x_b 58.2
set ix 59.7
set nx 61.5
set x_tap 62.5
set y_top [expr {[yr 8] + 2.05}]
set y_ntap 1.75
set y_vss 0.5

# Assign bits to the active units, f for the fixed unit
# Every bit is point-symmetric about the array centre, and b0 pairs with the fixed unit.
set grid {
    {4 4 4 4}
    {4 3 3 4}
    {4 2 2 4}
    {3 0 1 3}
    {3 1 f 3}
    {4 2 2 4}
    {4 3 3 4}
    {4 4 4 4}
}

# Draw the unit array
for {set r -1} {$r <= 8} {incr r} {
    set y [yr $r]
    set row [expr {($r >= 0 && $r <= 7) ? [lindex $grid $r] : {}}]
    set tracks {}
    for {set c -1} {$c <= 4} {incr c} {
        set x [xc $c]
        set bit [expr {($row ne {} && $c >= 0 && $c <= 3) ? [lindex $row $c] : {}}]
        # Tie a dummy off to vdd
        # Dummies carry their gate contact on top, so the gate rail of the row passes under them.
        if {$bit eq {}} {
            place dummy dummy_${r}_$c $x [expr {$y + 0.19}]
            rect metal1 [expr {$x + 1.9}] [expr {$y + 0.485}] [expr {$x + 2.32}] [expr {$y + 0.645}]
            rect metal1 [expr {$x + 2.06}] [expr {$y + 0.2}] [expr {$x + 2.32}] [expr {$y + 0.645}]
            via1 [expr {$x - 2.19}] [track $r 0] 0.13 0.15 0.15 0.1
            via1 [expr {$x + 2.19}] [track $r 0] 0.13 0.15 0.15 0.1
            continue
        }
        # Take the drain up to the track of its bit
        set net [expr {$bit eq "f" ? "trim_b" : "unit$bit"}]
        if {$net ni $tracks} { lappend tracks $net }
        set t [expr {[lsearch $tracks $net] + 1}]
        place unit unit_${r}_$c $x $y
        set xd [expr {$x - 2.19}]
        rect metal1 [expr {$xd - 0.13}] [expr {$y - 0.085}] [expr {$xd + 0.13}] [expr {[track $r $t] + 0.15}]
        via1 $xd [track $r $t] 0.13 0.15 0.15 0.1
        lappend left($net,$r) $xd
        via1 [expr {$x + 2.19}] [track $r 0] 0.13 0.15 0.15 0.1
    }

    # Join the sources to the vdd strap
    hline metal2 [expr {$x_vdd - 0.15}] [expr {[xc 4] + 2.34}] [track $r 0]
    via2 $x_vdd [track $r 0] 0.15 0.1

    # Run the bit tracks out to the straps
    foreach net $tracks {
        set t [expr {[lsearch $tracks $net] + 1}]
        set start [expr {[lindex [lsort -real $left($net,$r)] 0] - 0.15}]
        set end [expr {$net eq "trim_b" ? $x_b : $strap($net)}]
        hline metal2 $start [expr {$end + 0.15}] [track $r $t]
        via2 $end [track $r $t] 0.15 0.1
        lappend span($net) [track $r $t]
    }

    # Join the gate rail to the vbd strap
    if {$row ne {}} {
        hline metal1 [expr {$x_vbd - 0.15}] [expr {[xc 3] + 1.98}] [expr {$y - 0.375}] 0.16
        via1 $x_vbd [expr {$y - 0.375}] 0.15 0.11 0.15 0.15
    }
}

# Balance the fixed unit's run to trim_b with an open run on trim_a
# Only the fixed unit wires a unit straight to one output, so trim_a gets the same wiring capacitance this way.
set y_balance [track 4 4]
hline metal2 [expr {[lindex $left(trim_b,4) 0] - 5.15}] [expr {$x_a + 0.15}] $y_balance
via2 $x_a $y_balance 0.15 0.1
lappend span(rail) $y_balance

# Draw the diode as eight rows of four fingers
set dx 10.02
for {set r 1} {$r <= 8} {incr r} {
    set y [yr $r]
    set yd [expr {$y + 0.795}]
    place diode diode_$r $dx $yd
    rect metal1 [expr {$dx - 8.55}] [expr {$yd + 0.295}] [expr {$dx + 8.55}] [expr {$yd + 0.455}]
    foreach off {-4.38 4.38} {
        set xs [expr {$dx + $off}]
        rect metal1 [expr {$xs - 0.13}] [expr {$y + 0.095}] [expr {$xs + 0.13}] [expr {$yd - 0.2}]
    }
    hline metal1 [expr {$dx - 4.51}] [expr {$x_vdd + 0.15}] [expr {$y + 0.095}] 0.26
    via1 $x_vdd [expr {$y + 0.095}] 0.15 0.13 0.15 0.1
    foreach off {-8.76 0 8.76} {
        set xs [expr {$dx + $off}]
        via1 $xs [expr {$yd - 0.095}] 0.13 0.15 0.1 0.15
        vline metal2 $xs [expr {$yd - 0.095}] [expr {$y + 1.845}]
    }
    foreach off {-6.57 6.57} {
        set xs [expr {$dx + $off}]
        via1 $xs [expr {$yd + 0.445}] 0.15 0.15 0.1 0.15
        vline metal2 $xs [expr {$yd + 0.445}] [expr {$y + 1.845}]
    }
    hline metal2 [expr {$dx - 8.86}] [expr {$x_vbd + 0.15}] [expr {$y + 1.745}]
}

# Place the capacitor, power-down switch and reference NMOS below the diode
set cx 7.15
set yc 4.2
set wx 11.5
set ydn 3.0
set rx 1.7
set yref 3.5
set y_vbd 6.4
place cap cap $cx $yc
place down down $wx $ydn
place ref ref $rx $yref
foreach off {-3.19 3.19} {
    set xs [expr {$cx + $off}]
    rect metal1 [expr {$xs - 0.13}] [expr {$y_ntap - 0.15}] [expr {$xs + 0.13}] [expr {$yc - 1.9}]
}
rect metal1 [expr {$wx + 0.31}] [expr {$y_ntap - 0.15}] [expr {$wx + 0.57}] [expr {$ydn - 0.4}]
rect metal1 [expr {$cx - 0.15}] [expr {$yc + 2.045}] [expr {$cx + 0.15}] [expr {$yc + 2.345}]
via1 $cx [expr {$yc + 2.195}] 0.15 0.15 0.15 0.15
via1 [expr {$wx - 0.44}] [expr {$ydn + 0.1}] 0.13 0.15 0.1 0.15
vline metal2 [expr {$wx - 0.44}] [expr {$ydn + 0.1}] $y_vbd
via1 [expr {$rx - 1.19}] [expr {$yref + 0.8}] 0.13 0.15 0.1 0.15
vline metal2 [expr {$rx - 1.19}] [expr {$yref + 0.8}] $y_vbd
hline metal2 [expr {$rx - 1.29}] [expr {$x_vbd + 0.15}] $y_vbd 0.3
rect metal1 [expr {$rx + 1.06}] [expr {$y_vss - 0.15}] [expr {$rx + 1.32}] [expr {$yref - 1.0}]
vline metal2 $x_vbd [expr {[yr 0] - 0.55}] [expr {[yr 8] + 1.845}] 0.3

# Draw a steering pair and an inverter for each bit
for {set bit 0} {$bit <= 4} {incr bit} {
    set line [expr {[yr [expr {2 * $bit - 1}]] + 1.92}]
    set yo [expr {$line + 0.095}]
    place pair steer_$bit $px $yo
    place invp invp_$bit $ix $yo
    place invn invn_$bit $nx [expr {$yo + 0.1}]

    # Feed the bit current into the common source
    set xs $strap(unit$bit)
    hline metal2 [expr {$xs - 0.15}] [expr {$px + 0.15}] $line
    via2 $xs $line 0.15 0.1
    via1 $px $line 0.13 0.15 0.15 0.1
    lappend span(unit$bit) $line

    # Take the drains to the trim_a and trim_b rails
    foreach {off rail} [list -0.51 $x_a 0.51 $x_b] {
        set xd [expr {$px + $off}]
        rect metal1 [expr {$xd - 0.13}] [expr {$yo - 0.9}] [expr {$xd + 0.13}] [expr {$yo - 0.2}]
        hline metal1 $xd $rail [expr {$yo - 0.77}] 0.26
        stack $rail [expr {$yo - 0.77}]
        lappend span(rail) [expr {$yo - 0.77}]
    }

    # Join the trim_b switch gate to the inverter input
    hline metal1 [expr {$px + 0.125}] [expr {$nx + 0.13}] [expr {$yo + 0.375}] 0.16
    pin trim$bit metal1 $nx [expr {$yo + 0.375}]

    # Return the inverter output to the trim_a switch gate
    set xg [expr {$px - 0.255}]
    rect metal1 [expr {$xg - 0.13}] [expr {$yo + 0.295}] [expr {$xg + 0.13}] [expr {$yo + 0.655}]
    via1 $xg [expr {$yo + 0.445}] 0.13 0.15 0.1 0.15
    vline metal2 $xg [expr {$yo + 0.445}] [expr {$yo + 1.4}]
    hline metal2 [expr {$xg - 0.1}] [expr {$ix - 0.155}] [expr {$yo + 1.3}]
    set xo [expr {$ix - 0.255}]
    via1 $xo [expr {$yo - 0.095}] 0.13 0.15 0.1 0.15
    vline metal2 $xo [expr {$yo - 0.095}] [expr {$yo + 1.4}]
    rect metal1 [expr {$xo - 0.13}] [expr {$yo - 0.9}] [expr {$xo + 0.13}] [expr {$yo - 0.2}]
    rect metal1 [expr {$nx - 0.385}] [expr {$yo - 0.9}] [expr {$nx - 0.125}] [expr {$yo}]
    hline metal1 [expr {$xo - 0.13}] [expr {$nx - 0.125}] [expr {$yo - 0.77}] 0.26

    # Tie the inverter to the supplies
    stack [expr {$ix + 0.255}] [expr {$yo - 0.095}]
    hline metal1 [expr {$nx + 0.125}] $x_tap [expr {$yo + 0.005}] 0.16
}

# Draw the straps and output rails
foreach net {unit4 unit3 unit2 unit1 unit0} {
    set ys [lsort -real $span($net)]
    vline metal3 $strap($net) [expr {[lindex $ys 0] - 0.1}] [expr {[lindex $ys end] + 0.1}] 0.3
}
set ys [lsort -real [concat $span(rail) $span(trim_b)]]
vline metal3 $x_a [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
vline metal3 $x_b [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
pin trim_a metal3 $x_a [expr {[lindex $ys 0] + 1.0}]
pin trim_b metal3 $x_b [expr {[lindex $ys 0] + 1.0}]

# Draw the supply lines with well and substrate ties
hline metal1 [expr {$cx - 3.32}] [expr {$ix + 0.5}] $y_ntap 0.3
hline metal1 1.0 [expr {$ix + 0.5}] $y_top 0.3
rect nsd 12.5 [expr {$y_ntap - 0.15}] [expr {$ix + 0.4}] [expr {$y_ntap + 0.15}]
rect nsc 12.6 [expr {$y_ntap - 0.08}] [expr {$ix + 0.3}] [expr {$y_ntap + 0.08}]
rect nsd 1.0 [expr {$y_top - 0.15}] [expr {$ix + 0.4}] [expr {$y_top + 0.15}]
rect nsc 1.1 [expr {$y_top - 0.08}] [expr {$ix + 0.3}] [expr {$y_top + 0.08}]
foreach x [list $x_vdd [expr {$ix + 0.255}]] {
    stack $x $y_ntap
    stack $x $y_top
    vline metal3 $x $y_ntap $y_top 0.3
}
hline metal1 0.5 [expr {$x_tap + 0.15}] $y_vss 0.3
vline metal1 $x_tap $y_vss [expr {$y_top + 0.15}] 0.3
rect psd 0.5 [expr {$y_vss - 0.15}] [expr {$x_tap + 0.15}] [expr {$y_vss + 0.15}]
rect psc 0.6 [expr {$y_vss - 0.08}] [expr {$x_tap - 0.2}] [expr {$y_vss + 0.08}]
rect psd [expr {$x_tap - 0.15}] [expr {$y_vss - 0.15}] [expr {$x_tap + 0.15}] [expr {$y_top + 0.15}]
rect psc [expr {$x_tap - 0.08}] [expr {$y_vss + 0.3}] [expr {$x_tap + 0.08}] [expr {$y_top + 0.05}]

# Cover the PMOS devices with one n-well, clear of the NMOS devices
rect nwell [expr {$x_vbd - 0.5}] [expr {$y_ntap - 0.4}] [expr {$ix + 0.815}] [expr {$y_top + 0.4}]
rect nwell 0.5 [expr {[yr 1] + 0.1}] $x_vbd [expr {$y_top + 0.4}]
rect nwell 3.45 [expr {$y_ntap - 0.4}] $x_vbd [expr {[yr 1] + 0.2}]

# Label the ports
pin vdd metal1 5.0 $y_ntap
pin vss metal1 [expr {$rx + 1.19}] 1.2
pin vbn metal1 $rx [expr {$yref + 1.275}]
# Widen the pd_n gate contact to the minimum Metal1 area
rect metal1 [expr {$wx - 0.23}] [expr {$ydn + 0.545}] [expr {$wx + 0.23}] [expr {$ydn + 0.765}]
pin pd_n metal1 $wx [expr {$ydn + 0.625}]

save soacol_dac
gds write soacol_dac
quit -noprompt
