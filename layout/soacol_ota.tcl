# Soacol folded-cascode OTA layout

drc off
snap internal
file delete -force soacol_ota.mag
load soacol_ota

# Paint rectangles, vias and wires

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Widen a metal landing between stacked vias to its minimum area
proc patch {layer x y} {
    rect $layer [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
}

proc track {layer y x1 x2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]
}

proc trunk {layer x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - 0.1}] [expr {$y1 - 0.145}] [expr {$x + 0.1}] [expr {$y2 + 0.145}]
}

# Draw a tie strip. The rail stays 0.28 um wide so that the wide-metal
# spacing rule of Metal1 never applies to it.
proc tie {diff contact y x1 x2} {
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.14}] [expr {$x2 - 0.05}] [expr {$y + 0.14}]
}

# Place a transistor by its centre x and the bottom of its diffusion. The
# generator centres the bounding box, and a missing poly contact shifts the
# diffusion by 0.095 um, so the box is worked out here before the move.
proc mos {name model w l nf x diff_bottom topc botc} {
    global dev
    set pitch [expr {$l + 0.38}]
    set shift [expr {($topc - $botc) * 0.095}]
    set ycen [expr {$diff_bottom + $w / 2.0}]
    set yorg [expr {$ycen - $shift}]
    set half [expr {$nf * $pitch / 2.0 + 0.15}]
    set top [expr {$shift + $w / 2.0 + ($topc ? 0.37 : 0.18)}]
    set bot [expr {$shift - $w / 2.0 - ($botc ? 0.37 : 0.18)}]
    if {$model eq "sg13_lv_pmos"} {
        set half [expr {$half + 0.31}]
        set top [expr {max($top, $shift + $w / 2.0 + 0.31)}]
        set bot [expr {min($bot, $shift - $w / 2.0 - 0.31)}]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 0 topc $topc botc $botc \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    move to [expr {$x - $half}]um [expr {$yorg + $bot}]um
    select clear
    set dev($name) [list $x $diff_bottom $w $l $nf $pitch]
}

proc stripe_x {name i} {
    lassign $::dev($name) x diff_bottom w l nf pitch
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

proc gate_x {name j} {
    lassign $::dev($name) x diff_bottom w l nf pitch
    return [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
}

proc diff_top {name} {
    lassign $::dev($name) x diff_bottom w
    return [expr {$diff_bottom + $w}]
}

proc diff_bottom {name} {
    return [lindex $::dev($name) 1]
}

# Contact a source or drain stripe to metal2 at height y
proc stripe {name i y} {
    via1 [stripe_x $name $i] $y
}

# Run a source or drain stripe on metal1 to a tie rail at height y
proc stripe_rail {name i y} {
    set x [stripe_x $name $i]
    set y1 [expr {[diff_bottom $name] + 0.07}]
    set y2 [expr {[diff_top $name] - 0.07}]
    rect m1 [expr {$x - 0.13}] [expr {min($y, $y1)}] [expr {$x + 0.13}] [expr {max($y, $y2)}]
}

# Take gate j up or down from its poly contact to a metal2 bar at height y
proc gate {name j y} {
    set x [gate_x $name $j]
    if {$y > [diff_top $name]} {
        set pad [expr {[diff_top $name] + 0.14}]
        rect m1 [expr {$x - 0.105}] $pad [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        set pad [expr {[diff_bottom $name] - 0.14}]
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] $pad
    }
    via1 $x $y
}

# Join gate j to stripe i on metal1 beside the poly contact (diodes and dummies)
proc strap {name j i side} {
    lassign $::dev($name) x diff_bottom w l
    set xs [stripe_x $name $i]
    set xg [gate_x $name $j]
    if {$xs < $xg} {
        set x1 [expr {$xs - 0.13}]
        set x2 [expr {$xg - $l / 2.0 + 0.2}]
    } else {
        set x1 [expr {$xg + $l / 2.0 - 0.2}]
        set x2 [expr {$xs + 0.13}]
    }
    if {$side eq "top"} {
        rect m1 $x1 [expr {[diff_top $name] - 0.2}] $x2 [expr {[diff_top $name] + 0.3}]
    } else {
        rect m1 $x1 [expr {[diff_bottom $name] - 0.3}] $x2 [expr {[diff_bottom $name] + 0.2}]
    }
}

# Label a port on metal
proc pin {name layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Set the rows, from the bottom: substrate tie, mirror, input pair, substrate
# tie, bias NMOS, bias PMOS, well tie, cascodes, folding row, well tie, folding row
set ytie1 0.0
set yn1 0.6
set yn2 6.6
set ytie2 12.2
set yn0 12.8
set yp0 20.5
set ytie3 27.1
set yp1 27.7
set yp2 32.8
set ytie4 38.2
set yp3 38.8
set xedge 19.2

set nmos sg13_lv_nmos
set pmos sg13_lv_pmos

# Place the mirror and its cascodes
mos casn_a $nmos 4 2 4 -13.7 $yn1 1 0
mos mirror_dummy_l $nmos 2 2 1 -6.85 $yn1 1 0
mos mirror $nmos 2 2 4 0 $yn1 1 0
mos mirror_dummy_r $nmos 2 2 1 6.85 $yn1 1 0
mos casn_b $nmos 4 2 4 13.7 $yn1 1 0

# Place the input pair and tail. The pair is AABBBBAA, so fold_a and fold_b
# each get two drain stripes.
mos tail_l $nmos 4 2 2 -16.08 $yn2 0 1
mos input_dummy_l $nmos 5 2 1 -11.61 $yn2 0 1
mos input $nmos 5 2 8 0 $yn2 0 1
mos input_dummy_r $nmos 5 2 1 11.61 $yn2 0 1
mos tail_r $nmos 4 2 2 16.08 $yn2 0 1

# Place the bias NMOS
mos capn $nmos 6 6 1 -7.21 $yn0 1 0
mos dioden $nmos 1.5 4 1 -0.73 $yn0 1 0
mos downn $nmos 1 0.5 1 3.0 $yn0 1 0
mos biasp $nmos 4 2 1 5.73 $yn0 1 0
mos biasc $nmos 3.2 2 1 9.21 $yn0 1 0

# Place the bias PMOS
mos capp $pmos 6 6 1 -12.94 $yp0 0 1
mos diodep $pmos 4 4 1 -6.46 $yp0 0 1
mos downp $pmos 1 0.5 1 -2.73 $yp0 0 1
mos biasn $pmos 3.2 4 1 1.0 $yp0 0 1
mos diodec $pmos 1 2 1 5.48 $yp0 0 1
mos downc $pmos 1 0.5 1 8.21 $yp0 0 1
mos capc $pmos 6 6 1 12.94 $yp0 0 1

# Place the PMOS cascodes
mos casc_a $pmos 4 2 4 -5.5 $yp1 1 0
mos casc_b $pmos 4 2 4 5.5 $yp1 1 0

# Place the folding sources as AABB over BBAA, with a dummy finger on vdd at
# each end of both rows
mos fold_lo $pmos 4.8 4 6 0 $yp2 0 1
mos fold_hi $pmos 4.8 4 6 0 $yp3 1 0

# Draw the ties and the n-well
tie psd psc $ytie1 -$xedge $xedge
tie psd psc $ytie2 -$xedge $xedge
tie nsd nsc $ytie3 -$xedge $xedge
tie nsd nsc $ytie4 -$xedge $xedge
rect nwell [expr {-$xedge - 0.3}] [expr {$yp0 - 0.5}] [expr {$xedge + 0.3}] [expr {$yp3 + 5.2}]

# Set the trunk positions
set xfold_a -5.5
set xfold_b 5.5
set xmirror -8.4
set xout 8.4
set xvcn -1.19
set xvbp 1.0
set xvcp 10.4
set xtie 18.9

# Wire the mirror row
foreach i {0 1} {
    stripe_rail mirror_dummy_l $i $ytie1
    stripe_rail mirror_dummy_r $i $ytie1
}
strap mirror_dummy_l 0 0 top
strap mirror_dummy_r 0 1 top
stripe_rail mirror 1 $ytie1
stripe_rail mirror 3 $ytie1

foreach i {1 3} {stripe casn_a $i 1.6}
foreach i {0 4} {stripe mirror $i 1.6}
track m2 1.6 [stripe_x casn_a 1] [stripe_x mirror 4]

stripe mirror 2 1.1
foreach i {1 3} {stripe casn_b $i 1.1}
track m2 1.1 [stripe_x mirror 2] [stripe_x casn_b 3]

foreach i {0 2 4} {
    stripe casn_a $i 3.0
    stripe casn_b $i 3.0
}
track m2 3.0 [stripe_x casn_a 0] $xmirror
track m2 3.0 $xout [stripe_x casn_b 4]
via2 $xmirror 3.0
via2 $xout 3.0

set mirror_bar [expr {$yn1 + 4 + 0.29}]
set vcn_bar [expr {$mirror_bar + 0.5}]
foreach j {0 1 2 3} {gate mirror $j $mirror_bar}
track m2 $mirror_bar $xmirror [gate_x mirror 3]
via2 $xmirror $mirror_bar
foreach j {0 1 2 3} {
    gate casn_a $j $vcn_bar
    gate casn_b $j $vcn_bar
}
track m2 $vcn_bar [gate_x casn_a 0] [gate_x casn_b 3]
via2 $xvcn $vcn_bar

# Wire the input row
foreach i {0 1} {
    stripe_rail input_dummy_l $i $ytie2
    stripe_rail input_dummy_r $i $ytie2
}
strap input_dummy_l 0 0 bottom
strap input_dummy_r 0 1 bottom
stripe_rail tail_l 1 $ytie2
stripe_rail tail_r 1 $ytie2

foreach i {0 2 4 6 8} {stripe input $i 7.3}
foreach i {0 2} {
    stripe tail_l $i 7.3
    stripe tail_r $i 7.3
}
track m2 7.3 [stripe_x tail_l 0] [stripe_x tail_r 2]

# Give both folding tracks the same span so that fold_a and fold_b load alike
stripe input 1 9.0
stripe input 7 9.0
track m2 9.0 [stripe_x input 1] [stripe_x input 7]
via2 $xfold_a 9.0
stripe input 3 9.8
stripe input 5 9.8
track m2 9.8 [stripe_x input 1] [stripe_x input 7]
via2 $xfold_b 9.8

set inp_bar [expr {$yn2 - 0.29}]
set inn_bar [expr {$inp_bar - 0.5}]
foreach j {0 1 6 7} {gate input $j $inp_bar}
track m2 $inp_bar [gate_x input 0] [gate_x input 7]
foreach j {2 3 4 5} {gate input $j $inn_bar}
track m2 $inn_bar [gate_x input 2] [gate_x input 5]
foreach j {0 1} {
    gate tail_l $j $inp_bar
    gate tail_r $j $inp_bar
}
track m2 $inp_bar [gate_x tail_l 0] [gate_x tail_l 1]
track m2 $inp_bar [gate_x tail_r 0] [gate_x tail_r 1]

# Carry vbn across the input row on metal4
set xtail_l [stripe_x tail_l 1]
set xtail_r [stripe_x tail_r 1]
via2 $xtail_l $inp_bar
via3 $xtail_l $inp_bar
patch m3 $xtail_l $inp_bar
via2 $xtail_r $inp_bar
via3 $xtail_r $inp_bar
track m4 $inp_bar $xtail_l $xtail_r

# Wire the bias NMOS
foreach i {0 1} {stripe_rail capn $i $ytie2}
stripe_rail dioden 0 $ytie2
stripe_rail downn 1 $ytie2
stripe_rail biasp 1 $ytie2
stripe_rail biasc 0 $ytie2
strap dioden 0 1 top

stripe dioden 1 13.3
stripe downn 0 13.3
track m2 13.3 [stripe_x dioden 1] [stripe_x downn 0]

stripe biasp 0 15.5
track m2 15.5 $xvbp [stripe_x biasp 0]
via2 $xvbp 15.5

stripe biasc 1 14.0
via2 $xvcp 14.0
patch m2 $xvcp 14.0

set nbias_bar [expr {$yn0 + 6 + 0.29}]
gate capn 0 $nbias_bar
gate dioden 0 $nbias_bar
track m2 $nbias_bar [gate_x capn 0] [gate_x dioden 0]
via2 $xvcn $nbias_bar
gate downn 0 $nbias_bar
track m2 $nbias_bar [expr {[gate_x downn 0] - 0.3}] [expr {[gate_x downn 0] + 0.3}]
gate biasp 0 $nbias_bar
gate biasc 0 $nbias_bar
track m2 $nbias_bar [gate_x biasp 0] $xtail_r
via2 $xtail_r $nbias_bar
trunk m3 $xtail_r $inp_bar $nbias_bar

# Wire the bias PMOS
foreach i {0 1} {
    stripe_rail capp $i $ytie3
    stripe_rail capc $i $ytie3
}
stripe_rail diodep 0 $ytie3
stripe_rail downp 1 $ytie3
stripe_rail biasn 1 $ytie3
stripe_rail diodec 0 $ytie3
stripe_rail downc 1 $ytie3
strap diodep 0 1 bottom
strap diodec 0 1 bottom

stripe diodep 1 21.0
stripe downp 0 21.0
track m2 21.0 [stripe_x diodep 1] [stripe_x downp 0]
stripe diodec 1 21.0
stripe downc 0 21.0
track m2 21.0 [stripe_x diodec 1] [stripe_x downc 0]
stripe biasn 0 21.0
via2 $xvcn 21.0
patch m2 $xvcn 21.0

set pbias_bar [expr {$yp0 - 0.29}]
set pd_n_bar [expr {$pbias_bar - 0.5}]
foreach name {capp diodep biasn} {gate $name 0 $pbias_bar}
track m2 $pbias_bar [gate_x capp 0] [gate_x biasn 0]
via2 $xvbp $pbias_bar
foreach name {diodec capc} {gate $name 0 $pbias_bar}
track m2 $pbias_bar [gate_x diodec 0] [gate_x capc 0]
via2 $xvcp $pbias_bar
gate downp 0 $pd_n_bar
gate downc 0 $pd_n_bar
track m2 $pd_n_bar [gate_x downp 0] [gate_x downc 0]

# Wire the PMOS cascodes
foreach i {1 3} {
    stripe casc_a $i 28.5
    stripe casc_b $i 28.5
}
track m2 28.5 [stripe_x casc_a 1] [stripe_x casc_a 3]
track m2 28.5 [stripe_x casc_b 1] [stripe_x casc_b 3]
via2 $xfold_a 28.5
via2 $xfold_b 28.5
foreach i {0 2 4} {
    stripe casc_a $i 29.5
    stripe casc_b $i 29.5
}
track m2 29.5 [stripe_x casc_a 0] [stripe_x casc_a 4]
track m2 29.5 [stripe_x casc_b 0] [stripe_x casc_b 4]
via2 $xmirror 29.5
via2 $xout 29.5

set vcp_bar [expr {$yp1 + 4 + 0.29}]
foreach j {0 1 2 3} {
    gate casc_a $j $vcp_bar
    gate casc_b $j $vcp_bar
}
track m2 $vcp_bar [gate_x casc_a 0] $xvcp
via2 $xvcp $vcp_bar

# Wire the folding rows
foreach i {0 1 3 5 6} {
    stripe_rail fold_lo $i $ytie4
    stripe_rail fold_hi $i $ytie4
}
strap fold_lo 0 0 bottom
strap fold_lo 5 6 bottom
strap fold_hi 0 0 top
strap fold_hi 5 6 top

stripe fold_lo 2 35.2
track m2 35.2 [stripe_x fold_lo 2] $xfold_a
via2 $xfold_a 35.2
stripe fold_lo 4 35.2
track m2 35.2 [stripe_x fold_lo 4] $xfold_b
via2 $xfold_b 35.2

stripe fold_hi 4 40.5
track m2 40.5 [stripe_x fold_hi 4] $xfold_a
via2 $xfold_a 40.5
stripe fold_hi 2 41.5
track m2 41.5 [stripe_x fold_hi 2] $xfold_b
via2 $xfold_b 41.5

set fold_lo_bar [expr {$yp2 - 0.29}]
set fold_hi_bar [expr {$yp3 + 4.8 + 0.29}]
foreach j {1 2 3 4} {
    gate fold_lo $j $fold_lo_bar
    gate fold_hi $j $fold_hi_bar
}
track m2 $fold_lo_bar [gate_x fold_lo 1] [gate_x fold_lo 4]
track m2 $fold_hi_bar [gate_x fold_hi 1] [gate_x fold_hi 4]
via2 $xvbp $fold_lo_bar
via2 $xvbp $fold_hi_bar

# Draw the trunks
trunk m3 $xfold_a 9.0 40.5
trunk m3 $xfold_b 9.8 41.5
trunk m3 $xmirror 3.0 29.5
trunk m3 $xout 3.0 29.5
trunk m3 $xvcn $vcn_bar 21.0
trunk m3 $xvbp 15.5 $fold_hi_bar
trunk m3 $xvcp 14.0 $vcp_bar

# Join the tie strips at both edges
foreach x [list -$xtie $xtie] {
    foreach y [list $ytie1 $ytie2] {
        via1 $x $y
        via2 $x $y
        patch m2 $x $y
    }
    trunk m3 $x $ytie1 $ytie2
    foreach y [list $ytie3 $ytie4] {
        via1 $x $y
        via2 $x $y
        patch m2 $x $y
    }
    trunk m3 $x $ytie3 $ytie4
}

# Label the ports
pin vdd m1 0 $ytie3
pin vss m1 0 $ytie1
pin inp m2 [gate_x input 0] $inp_bar
pin inn m2 [gate_x input 3] $inn_bar
pin out m3 $xout 20.0
pin vbn m4 0 $inp_bar
pin fold_a m3 $xfold_a 20.0
pin fold_b m3 $xfold_b 20.0
pin pd m2 [gate_x downn 0] $nbias_bar
pin pd_n m2 [gate_x downp 0] $pd_n_bar

# Save and write the GDS
select top cell
puts "soacol_ota bbox [box values]"
save soacol_ota
gds write soacol_ota
quit -noprompt
