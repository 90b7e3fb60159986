# Flat xschem writer

set fet_junctions {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

proc sch_begin {} {
    global sch_lines sch_label_count
    set sch_lines [list "v \{xschem version=3.4.5 file_version=1.2\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
    set sch_label_count 0
    global sch_label_at
    array unset sch_label_at
}

proc sch_emit {line} {
    global sch_lines
    lappend sch_lines $line
}

proc sch_write {path} {
    global sch_lines
    set handle [open $path w]
    puts $handle [join $sch_lines "\n"]
    close $handle
}

proc label {x y net} {
    global sch_label_count sch_label_at
    set key "$x,$y"
    if {[info exists sch_label_at($key)] && $sch_label_at($key) ne $net} {
        error "labels $sch_label_at($key) and $net meet at $key"
    }
    set sch_label_at($key) $net
    incr sch_label_count
    sch_emit "C \{lab_pin.sym\} $x $y 0 0 \{name=l$sch_label_count lab=$net\}"
}

proc note {x y text} {
    sch_emit "T \{$text\} $x $y 0 0 0.2 0.2 \{\}"
}

proc pin {kind x y net} {
    global sch_pin_count
    if {![info exists sch_pin_count]} {set sch_pin_count 0}
    incr sch_pin_count
    sch_emit "C \{$kind.sym\} $x $y 0 0 \{name=p$sch_pin_count lab=$net\}"
}

# MOSFET with kit junction expressions; pins D G S B
proc mos {model name w l nf x y d g s b {text ""}} {
    global fet_junctions
    sch_emit "C \{sky130_fd_pr/$model.sym\} $x $y 0 0 \{name=$name W=$w L=$l nf=$nf mult=1 model=$model spiceprefix=X\n$fet_junctions\}"
    if {[string match p* $model]} {
        label [expr {$x + 20}] [expr {$y - 30}] $s
        label [expr {$x + 20}] [expr {$y + 30}] $d
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $d
        label [expr {$x + 20}] [expr {$y + 30}] $s
    }
    label [expr {$x - 20}] $y $g
    label [expr {$x + 20}] $y $b
    if {$text ne ""} {note [expr {$x + 60}] [expr {$y - 20}] $text}
}

proc res {name w l x y p m {text ""}} {
    sch_emit "C \{sky130_fd_pr/res_high_po.sym\} $x $y 0 0 \{name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1\}"
    label $x [expr {$y - 30}] $p
    label $x [expr {$y + 30}] $m
    label [expr {$x - 20}] $y VSS
    if {$text ne ""} {note [expr {$x + 40}] [expr {$y - 20}] $text}
}

proc mim {name w l x y top bottom {text ""}} {
    sch_emit "C \{sky130_fd_pr/cap_mim_m3_1.sym\} $x $y 0 0 \{name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X\}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
    if {$text ne ""} {note [expr {$x + 40}] [expr {$y - 20}] $text}
}
