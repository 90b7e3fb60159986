# Slice core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file join $root build layout]
file mkdir $dir
foreach old [glob -nocomplain -directory $dir *.mag *.gds *.ext] {file delete $old}
cd $dir
load slicecore
cellname delete (UNNAMED)
puts "slicecore: drawing in $dir"

# Shapes in microns
proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc draw {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Note a wire from a terminal to its net's track
proc stub {channel net x y} {
    lappend ::stubs [list $channel $net $x $y]
}

# Place a transistor: gates joined by a poly bar on top, sources on even columns
proc mos {type w l nf x y drain gate source} {
    set p [string index $type 0]
    set pitch [expr {$l + 0.36}]
    set length [expr {$nf * $pitch + 0.36}]
    set top [expr {$y + $w}]
    set bar [expr {$top + 0.25}]
    draw ${p}diff $x $y [expr {$x + $length}] $top
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + 0.36 + $k * $pitch}]
        draw poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] [expr {$bar + 0.33}]
        draw $type $gx $y [expr {$gx + $l}] $top
    }

    set mid [expr {$x + $length / 2.0}]
    set half [expr {max($length / 2.0 - 0.36, 0.3)}]
    set x1 [expr {$mid - $half}]
    set x2 [expr {$mid + $half}]
    draw poly $x1 $bar $x2 [expr {$bar + 0.33}]
    draw pc [expr {$x1 + 0.08}] [expr {$bar + 0.08}] [expr {$x2 - 0.08}] [expr {$bar + 0.25}]
    draw li $x1 [expr {$bar + 0.08}] $x2 [expr {$bar + 0.25}]
    draw mcon [expr {$x1 + 0.08}] [expr {$bar + 0.08}] [expr {$x2 - 0.08}] [expr {$bar + 0.25}]
    draw m1 [expr {$x1 + 0.02}] [expr {$bar + 0.05}] [expr {$x2 - 0.02}] [expr {$bar + 0.28}]
    stub $::above $gate $mid [expr {$bar + 0.165}]

    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + 0.18 + $k * $pitch}]
        draw ${p}dc [expr {$cx - 0.085}] [expr {$y + 0.08}] [expr {$cx + 0.085}] [expr {$top - 0.08}]
        draw li [expr {$cx - 0.085}] $y [expr {$cx + 0.085}] $top
        draw mcon [expr {$cx - 0.085}] [expr {$y + 0.08}] [expr {$cx + 0.085}] [expr {$top - 0.08}]
        draw m1 [expr {$cx - 0.13}] [expr {$y + 0.02}] [expr {$cx + 0.13}] [expr {$top - 0.02}]
        stub $::below [expr {$k % 2 ? $drain : $source}] $cx [expr {$y + $w / 2.0}]
    }
    return $length
}

# Place a resistor piece of the kit, bottom head at y
proc res {name kind w l x y top bottom} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $name w $w l $l nx 1 guard 0 full_metal 1 vias 1
    set cx [expr {$x + $w / 2.0}]
    if {$top ne ""} {stub TD $top $cx [expr {$y + $l + 3.08}]}
    if {$bottom ne ""} {stub BD $bottom $cx [expr {$y + 1.08}]}
    return [list $cx [expr {$y + 1.08}] [expr {$y + $l + 3.08}]]
}

# Join two resistor heads on metal 1
proc strap {x1 x2 y} {
    draw m1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# Draw a tap strip, tied at both ends
proc tap {type x1 x2 y net channel} {
    set contact [string map {sd sc} $type]
    draw $type $x1 $y $x2 [expr {$y + 0.41}]
    draw $contact [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    draw li [expr {$x1 + 0.04}] [expr {$y + 0.12}] [expr {$x2 - 0.04}] [expr {$y + 0.29}]
    foreach cx [list [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]] {
        draw mcon [expr {$cx - 0.085}] [expr {$y + 0.12}] [expr {$cx + 0.085}] [expr {$y + 0.29}]
        draw m1 [expr {$cx - 0.13}] [expr {$y + 0.06}] [expr {$cx + 0.13}] [expr {$y + 0.35}]
        stub $channel $net $cx [expr {$y + 0.2}]
    }
}

# Drop a via centred on a point
proc via {type x y} {
    set half [dict get {via1 0.13 via2 0.14} $type]
    draw $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a pin on metal and make it a port
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# Place the feedback chain of one comparator, RY in six pieces and RX in two
proc chain {s x y} {
    set heads {}
    foreach {name top} [list RY1${s}_a Y$s RY1${s}_b {} RY2${s}_a {} RY2${s}_b {} RY3${s}_a {} RY3${s}_b YR$s \
                             RX${s}_a DN$s RX${s}_b X$s] {
        lappend heads [res $name 0p35 0.35 49.7 $x $y $top {}]
        set x [expr {$x + 1.75}]
    }
    foreach {a b end} {0 1 1  1 2 2  2 3 1  3 4 2  4 5 1  6 7 1} {
        strap [lindex $heads $a 0] [lindex $heads $b 0] [lindex $heads $a $end]
    }
    return $x
}

# Tracks of each channel, bottom up; two nets share a track only where they lie apart
set channels {
    BD {R1N_mid R2N_mid R1P_mid R2P_mid RNG_mid}
    TD {D1N VSS D2N D1P VREFM D2P {DNN DNP} {XN XP} {YN YP} {YRN YRP} NC0 PC0}
    SC {VSS {DNN DNP} {XN XP} {YRN YRP} {YN YP} {ZN ZP} {ZBN ZBP} {WINN WINP} {ENBN ENBP}}
    GC {{DNN DNP} {XN XP} {ZN ZP} {ZBN ZBP} EN {ENBN ENBP}}
    SB {VDDA {ISNKN ISNKP} {TAIL1N TAIL1P} {TAIL2N TAIL2P} {XN XP} {DNN DNP} {YRN YRP}
        {YN YP} {ZN ZP} {ZBN ZBP} {WINN WINP} {ENBN ENBP}}
    GB {{D1N D1P} EN {D2N D2P} {ISNKN ISNKP} {YRN YRP} {YN YP} {ZN ZP} {ZBN ZBP}}
    SA {D1N TAIL1N D2N VDDA D1P TAIL1P D2P}
    GA {VTRI VTUNEP VTUNEN VDDA}
}

# Risers on metal 3: each comparator's in its own half, shared ones anywhere
set risers(left) {ISNKN WINN TAIL1N D1N D2N XN DNN YRN YN ZN ZBN ENBN}
set risers(right) {ISNKP WINP TAIL1P D1P D2P XP DNP YRP YP ZP ZBP ENBP}
set risers(shared) {VDDA VSS EN}

# Ports in order, and those taken out to the left edge on their track
set ports {VDDA VSS VTRI VTUNEP VTUNEN VREFM NC0 PC0 WINN WINP ISNKN ISNKP EN}
set edge_ports {VTRI VTUNEP VTUNEN VREFM NC0 PC0}

# Devices of one comparator in rows B and C: type w l nf drain gate source
proc upper {s} {
    return [list \
        pfet 5 1 4 ISNK$s ISNK$s VDDA  pfet 5 1 8 TAIL1$s ISNK$s VDDA  pfet 5 1 8 TAIL2$s ISNK$s VDDA \
        pfetlvt 5 1 2 X$s D1$s TAIL2$s  pfetlvt 5 1 2 DN$s D2$s TAIL2$s \
        pfet 1 0.15 1 ISNK$s EN VDDA \
        pfetlvt 4 1.5 1 YR$s YR$s VDDA  pfetlvt 4 1.5 1 Y$s YR$s VDDA  pfetlvt 4 1.5 1 Z$s Y$s VDDA \
        pfet 0.84 0.15 1 ZB$s Z$s VDDA  pfet 1 0.35 1 WIN$s ZB$s VDDA \
        pfet 0.42 0.15 1 ENB$s EN VDDA  pfet 0.42 0.15 1 Y$s EN VDDA]
}
proc lower {s} {
    return [list \
        nfetlvt 2 2 1 DN$s DN$s VSS  nfetlvt 2 2 1 X$s DN$s VSS \
        nfetlvt 2 2 1 YR$s DN$s VSS  nfetlvt 2 2 1 Y$s X$s VSS  nfetlvt 2 2 1 Z$s DN$s VSS \
        nfet 0.42 0.15 1 ZB$s Z$s VSS  nfet 0.5 0.35 1 WIN$s ZB$s VSS \
        nfet 0.42 0.15 1 ENB$s EN VSS  nfet 0.42 0.15 1 X$s ENB$s VSS  nfet 0.42 0.15 1 Z$s ENB$s VSS]
}

# Input pair halves about the row centre, dummies at the ends
set pair_row {
    pfetlvt 10 1.5 2 VDDA VDDA VDDA
    pfetlvt 10 1.5 5 D1N VTRI TAIL1N  pfetlvt 10 1.5 5 D2N VTUNEP TAIL1N
    pfetlvt 10 1.5 5 D1P VTUNEN TAIL1P  pfetlvt 10 1.5 5 D2P VTRI TAIL1P
    pfetlvt 10 1.5 5 D2P VTRI TAIL1P  pfetlvt 10 1.5 5 D1P VTUNEN TAIL1P
    pfetlvt 10 1.5 5 D2N VTUNEP TAIL1N  pfetlvt 10 1.5 5 D1N VTRI TAIL1N
    pfetlvt 10 1.5 2 VDDA VDDA VDDA
}

# Width of a row of devices with a gap between them
proc row_width {devices gap} {
    set width [expr {-$gap}]
    foreach {type w l nf drain gate source} $devices {
        set width [expr {$width + $nf * ($l + 0.36) + 0.36 + $gap}]
    }
    return $width
}

# Channel heights and track heights, bottom up
proc channel {name y} {
    set n [llength [dict get $::channels $name]]
    set i 0
    foreach track [dict get $::channels $name] {
        foreach net $track {set ::track($name,$net) [expr {$y + 0.65 + $i * 0.7}]}
        incr i
    }
    return [expr {$y + $n * 0.7 + 0.6}]
}

# Place a row of devices from x
proc place_row {devices x y gap} {
    foreach {type w l nf drain gate source} $devices {
        set x [expr {[mos $type $w $l $nf $x $y $drain $gate $source] + $x + $gap}]
    }
}

set stubs {}
set gap 1.0
set split 2.0
set left 3.0
set width_b [expr {2 * [row_width [upper N] $gap] + $split}]
set centre [expr {$left + $width_b / 2.0}]
set right [expr {$left + $width_b}]

# Resistor row
puts "slicecore: resistors"
set y [channel BD 0]
set yd [expr {$y + 1.0}]
set string_w [expr {4 * 4.25 - 1.4}]
set chain_w [expr {8 * 1.75 - 1.4}]
set load_w [expr {8 * 2.09 - 1.4}]
set x [expr {$centre - $load_w / 2.0 - 2.0 - $chain_w - 3.0 - $string_w}]

# Offset string RNG RPG RPG RNG
set heads {}
foreach {name top mid} {RNG_a VREFM RNG_mid  RPG_a VREFM {}  RPG_b PC0 {}  RNG_b NC0 RNG_mid} {
    lappend heads [res $name 2p85 2.85 15.79 $x $yd $top $mid]
    set x [expr {$x + 4.25}]
}
strap [lindex $heads 1 0] [lindex $heads 2 0] [lindex $heads 1 1]
set x [expr {$x - 4.25 + 2.85 + 3.0}]

set x [expr {[chain N $x $yd] - 1.75 + 0.35 + 2.0}]

# Loads in centroid order, two halves each
foreach {name length top mid} {
    R1N_a 63 D1N R1N_mid  R2N_a 63 D2N R2N_mid  R1P_a 63 D1P R1P_mid  R2P_a 63 D2P R2P_mid
    R2P_b 63 VSS R2P_mid  R1P_b 63 VSS R1P_mid  R2N_b 63 VSS R2N_mid  R1N_b 63 VSS R1N_mid
} {
    res $name 0p69 0.69 $length $x $yd $top $mid
    set x [expr {$x + 2.09}]
}
chain P [expr {$x - 2.09 + 0.69 + 2.0}] $yd

# Substrate tap above the resistors
set y [expr {$yd + 63 + 4.16 + 1.0}]
tap psd [expr {$left - 1.0}] [expr {$right + 1.0}] $y VSS TD
set y [channel TD [expr {$y + 1.4}]]
set y [channel SC $y]

# Comparator nfets
puts "slicecore: nfets"
set below SC
set above GC
set width_c [expr {2 * [row_width [lower N] $gap] + $split}]
set x [expr {$centre - $width_c / 2.0}]
tap psd [expr {$x - 0.9}] [expr {$x + $width_c + 0.9}] [expr {$y + 0.5}] VSS SC
set yc [expr {$y + 0.5 + 0.41 + 0.73}]
place_row [lower N] $x $yc $gap
place_row [lower P] [expr {$x + $width_c / 2.0 + $split / 2.0}] $yc $gap
set y [channel GC [expr {$yc + 2 + 0.58 + 0.5}]]
set y [channel SB $y]

# Comparator pfets
puts "slicecore: pfets"
set below SB
set above GB
set x $left
set yt [expr {$y + 0.8}]
set yb [expr {$yt + 0.41 + 0.73}]
draw nwell [expr {$x - 1.2}] [expr {$yt - 0.3}] [expr {$x + $width_b + 1.2}] [expr {$yb + 5 + 0.4}]
tap nsd [expr {$x - 0.9}] [expr {$x + $width_b + 0.9}] $yt VDDA SB
place_row [upper N] $x $yb $gap
place_row [upper P] [expr {$x + $width_b / 2.0 + $split / 2.0}] $yb $gap
set y [channel GB [expr {$yb + 5 + 0.58 + 0.5}]]
set y [channel SA $y]

# Input pairs
puts "slicecore: input pairs"
set below SA
set above GA
set width_a [row_width $pair_row $gap]
set x [expr {$centre - $width_a / 2.0}]
set yt [expr {$y + 0.8}]
set ya [expr {$yt + 0.41 + 0.73}]
draw nwell [expr {$x - 1.2}] [expr {$yt - 0.3}] [expr {$x + $width_a + 1.2}] [expr {$ya + 10 + 0.4}]
tap nsd [expr {$x - 0.9}] [expr {$x + $width_a + 0.9}] $yt VDDA SA
place_row $pair_row $x $ya $gap
channel GA [expr {$ya + 10 + 0.58 + 0.5}]

# Stubs to the tracks
puts "slicecore: wiring"
foreach s $stubs {
    lassign $s channel net x y
    if {![info exists track($channel,$net)]} {error "no track for $net in $channel"}
    set ty $track($channel,$net)
    draw m1 [expr {$x - 0.13}] [expr {min($y, $ty - 0.16)}] [expr {$x + 0.13}] [expr {max($y, $ty + 0.16)}]
    via via1 $x $ty
    lappend reach($channel,$net) $x
    lappend levels($net) $ty
    lappend spread($net) $x
}

# Place each riser over the mean of its stubs, stepping along a 0.8 um grid until it is free
set placed {}
foreach {side lo hi} [list left 1.0 [expr {$centre - 1.0}] right [expr {$centre + 1.0}] $right shared 1.0 $right] {
    foreach net $risers($side) {
        set ys [lsort -real $levels($net)]
        set y1 [expr {[lindex $ys 0] - 1.0}]
        set y2 [expr {[lindex $ys end] + 1.0}]
        set mean [expr {[tcl::mathop::+ {*}$spread($net)] / [llength $spread($net)]}]
        set want [expr {0.8 * round(min(max($mean, $lo), $hi) / 0.8)}]
        for {set k 0} {$k < 400} {incr k} {
            set x [expr {$want + 0.8 * ($k % 2 ? ($k + 1) / 2 : -$k / 2)}]
            if {$x < $lo || $x > $hi} continue
            set free 1
            foreach r $placed {
                lassign $r rx ry1 ry2
                if {abs($rx - $x) < 0.75 && $y1 < $ry2 && $y2 > $ry1} {set free 0; break}
            }
            if {$free} break
        }
        set riser($net) $x
        lappend placed [list $x $y1 $y2]
    }
}

# Tracks on metal 2
foreach {channel tracks} $channels {
    foreach t $tracks {
        set spans {}
        foreach net $t {
            if {![info exists reach($channel,$net)]} {error "$net has no terminal in $channel"}
            set xs $reach($channel,$net)
            if {[info exists riser($net)]} {lappend xs $riser($net)}
            if {$net in $edge_ports} {lappend xs 0.2}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            foreach span $spans {
                if {$x1 < [lindex $span 1] + 0.3 && $x2 > [lindex $span 0] - 0.3} {error "$net overlaps in $channel"}
            }
            lappend spans [list $x1 $x2]
            set ty $track($channel,$net)
            draw m2 $x1 [expr {$ty - 0.17}] $x2 [expr {$ty + 0.17}]
        }
    }
}

# Risers on metal 3
foreach net [array names riser] {
    set ys [lsort -real -unique $levels($net)]
    set x $riser($net)
    draw m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach ty $ys {via via2 $x $ty}
    set riser_top($net) [lindex $ys end]
}
foreach net [array names levels] {
    if {[llength [lsort -unique $levels($net)]] > 1 && ![info exists riser($net)]} {error "$net needs a riser"}
}

# Port labels
set index 1
foreach net $ports {
    if {$net in $edge_ports} {
        set ys $levels($net)
        pin $net m2 0.3 [lindex $ys 0] $index
    } else {
        pin $net m3 $riser($net) $riser_top($net) $index
    }
    incr index
}

# Write the views
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "slicecore: %.2f x %.2f um, writing" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
writeall force
gds write slicecore.gds
puts "slicecore: done"
quit -noprompt
