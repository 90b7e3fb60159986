#!/usr/bin/env tclsh
# Loop timing over the last drive cycles

package require Tcl 8.6

namespace eval timing {
    variable columns {clk dr gaten gatep vmid vtri vrefm vhalf code reln relp heldn heldp}
    # switch gate threshold from VMID, V
    variable threshold 1.0
    variable cycles 8
    # linear fit before a reset edge and the span judged after it, s
    variable fit_from 80e-9
    variable fit_to 10e-9
    variable judge 150e-9
    # longest hold-to-conduction lead that pairs a hold with a closure, s
    variable lead_span 50e-9
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
proc timing::read_table {path} {
    variable columns
    if {![file readable $path]} { error "no waveform file $path" }
    set fh [open $path r]
    if {[gets $fh header] < 0} { close $fh; error "$path is empty" }
    set names {}
    foreach field [regexp -all -inline {\S+} $header] {
        regsub {^v\((.*)\)$} $field {\1} field
        lappend names [lindex [split $field .] end]
    }
    if {[lindex $names 0] ne "time"} { close $fh; error "$path: the first column is not time" }
    set index {}
    foreach name $columns {
        set i [lsearch -exact $names $name]
        if {$i < 0} { close $fh; error "$path: no column $name" }
        dict set index $name $i
    }
    set table [dict create time {}]
    foreach name $columns { dict set table $name {} }
    set width [llength $names]
    set lineno 1
    set last -Inf
    while {[gets $fh line] >= 0} {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $width} {
            close $fh
            error "$path line $lineno: [llength $fields] fields, expected $width"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                close $fh
                error "$path line $lineno: not a number: $value"
            }
        }
        set t [lindex $fields 0]
        if {$t < $last} { close $fh; error "$path line $lineno: time runs backwards" }
        set last $t
        dict lappend table time $t
        dict for {name i} $index { dict lappend table $name [lindex $fields $i] }
    }
    close $fh
    if {[llength [dict get $table time]] < 16} { error "$path: too few samples" }
    return $table
}

# Crossings of level, rising, falling or both, by linear interpolation
proc timing::crossings {times values level direction} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 >= $level && $v1 < $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            if {$t1 > $t0} {
                lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            } else {
                lappend result $t1
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Mid level of a logic signal
proc timing::mid {values} {
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$high - $low < 0.1} { error "a logic signal never switches" }
    return [expr {($low + $high) / 2.0}]
}

# Value at time t by linear interpolation
proc timing::at {times values t} {
    set n [llength $times]
    set low 0
    set high [expr {$n - 1}]
    if {$t <= [lindex $times 0]} { return [lindex $values 0] }
    if {$t >= [lindex $times end]} { return [lindex $values end] }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Switch-open intervals from the gate against VMID
proc timing::windows {table gate sense} {
    variable threshold
    set times [dict get $table time]
    set relative {}
    foreach g [dict get $table $gate] m [dict get $table vmid] {
        # the NMOS is open below VMID + Vt, the PMOS above VMID - Vt
        lappend relative [expr {$sense eq "n" ? $m + $threshold - $g : $g - $m + $threshold}]
    }
    set opens [crossings $times $relative 0.0 rise]
    set closes [crossings $times $relative 0.0 fall]
    set result {}
    foreach open $opens {
        foreach close $closes {
            if {$close > $open} {
                lappend result [list $open $close]
                break
            }
        }
    }
    return $result
}

# Drive cycles: the last ones between rising CLK edges, shifted back a quarter period
proc timing::cycle_bounds {table} {
    variable cycles
    set times [dict get $table time]
    set clock [dict get $table clk]
    set rises [crossings $times $clock [mid $clock] rise]
    if {[llength $rises] < $cycles + 2} { error "fewer than [expr {$cycles + 2}] CLK edges" }
    set rises [lrange $rises end-$cycles end]
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / double($cycles)}]
    set bounds {}
    foreach r $rises { lappend bounds [expr {$r - $period / 4.0}] }
    if {[lindex $bounds 0] < [lindex $times 0]} { error "the first cycle starts before the record" }
    return [list $bounds $period]
}

# Index of the cycle holding time t, or -1
proc timing::cycle_of {bounds t} {
    for {set k 0} {$k + 1 < [llength $bounds]} {incr k} {
        if {$t >= [lindex $bounds $k] && $t < [lindex $bounds [expr {$k + 1}]]} { return $k }
    }
    return -1
}

# Time-weighted mean of values between t0 and t1
proc timing::mean {times values t0 t1} {
    set sum 0.0
    set previous_t $t0
    set previous_v [at $times $values $t0]
    foreach t $times v $values {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set sum [expr {$sum + 0.5 * ($t - $previous_t) * ($v + $previous_v)}]
        set previous_t $t
        set previous_v $v
    }
    set v1 [at $times $values $t1]
    set sum [expr {$sum + 0.5 * ($t1 - $previous_t) * ($v1 + $previous_v)}]
    return [expr {$sum / ($t1 - $t0)}]
}

# Largest departure from the trend before each edge
proc timing::largest_step {times values edges} {
    variable fit_from
    variable fit_to
    variable judge
    set largest 0.0
    foreach edge $edges {
        set ta [expr {$edge - $fit_from}]
        set tb [expr {$edge - $fit_to}]
        set va [at $times $values $ta]
        set vb [at $times $values $tb]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set points [list [expr {$edge + $judge}]]
        foreach t $times {
            if {$t > $edge && $t < $edge + $judge} { lappend points $t }
        }
        foreach t $points {
            set step [expr {abs([at $times $values $t] - $vb - $slope * ($t - $tb))}]
            if {$step > $largest} { set largest $step }
        }
    }
    return $largest
}

# Every figure over the last cycles, as a dict
proc timing::figures {table {after {}}} {
    variable cycles
    variable lead_span
    lassign [cycle_bounds $table] bounds period
    set start [lindex $bounds 0]
    set stop [lindex $bounds end]
    set times [dict get $table time]
    set result [dict create]

    # triangle mean against the mid-reference
    set error [expr {[mean $times [dict get $table vtri] $start $stop] \
                     - [mean $times [dict get $table vrefm] $start $stop]}]
    dict set result tri_mean_error_mv [expr {$error * 1e3}]

    # switch windows in each cycle
    set centres [dict create n {} p {}]
    foreach sense {n p} {
        set count [lrepeat $cycles 0]
        set cycle_centre [lrepeat $cycles {}]
        foreach window [windows $table gate$sense $sense] {
            lassign $window open close
            set centre [expr {($open + $close) / 2.0}]
            set k [cycle_of $bounds $centre]
            if {$k < 0} continue
            lset count $k [expr {[lindex $count $k] + 1}]
            lset cycle_centre $k $centre
            dict lappend centres $sense $centre
        }
        set sorted [lsort -integer $count]
        dict set result windows_${sense}_max [lindex $sorted end]
        dict set result windows_${sense}_min [lindex $sorted 0]
        set per_cycle($sense) [list $count $cycle_centre]
    }

    # skew of the window centres against half the period
    set skews {}
    for {set k 0} {$k < $cycles} {incr k} {
        if {[lindex $per_cycle(n) 0 $k] != 1 || [lindex $per_cycle(p) 0 $k] != 1} continue
        set skew [expr {[lindex $per_cycle(p) 1 $k] - [lindex $per_cycle(n) 1 $k] - $period / 2.0}]
        while {$skew > $period / 2.0} { set skew [expr {$skew - $period}] }
        while {$skew <= -$period / 2.0} { set skew [expr {$skew + $period}] }
        lappend skews $skew
    }
    if {![llength $skews]} { error "no cycle with exactly one window of each switch" }
    dict set result window_skew_ns [expr {[tcl::mathop::+ {*}$skews] / [llength $skews] * 1e9}]

    # DR edges against the nearest window centre
    set drive [dict get $table dr]
    set dr_edges [crossings $times $drive [mid $drive] both]
    foreach sense {n p} {
        set offsets {}
        foreach centre [dict get $centres $sense] {
            set best {}
            foreach edge $dr_edges {
                set offset [expr {$edge - $centre}]
                if {$best eq "" || abs($offset) < abs($best)} { set best $offset }
            }
            if {$best ne ""} { lappend offsets $best }
        }
        if {![llength $offsets]} { error "no DR edge near a $sense window" }
        set dr_offset($sense) [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets] * 1e9}]
        dict set result dr_offset_${sense}_ns $dr_offset($sense)
    }
    dict set result dr_offset_ns [expr {abs($dr_offset(n)) >= abs($dr_offset(p)) ? $dr_offset(n) : $dr_offset(p)}]

    # steps of the triangle and VHALF at the divider reset edges
    set edges {}
    foreach name {reln relp} {
        set values [dict get $table $name]
        foreach edge [crossings $times $values [mid $values] both] {
            if {$edge >= $start && $edge < $stop} { lappend edges $edge }
        }
    }
    if {![llength $edges]} { error "no divider reset edge in the last cycles" }
    dict set result reset_step_vtri_mv [expr {[largest_step $times [dict get $table vtri] $edges] * 1e3}]
    dict set result reset_step_vhalf_mv [expr {[largest_step $times [dict get $table vhalf] $edges] * 1e3}]

    # hold-to-conduction lead: each hold edge to the closure that follows within the span
    foreach {sense held} {n heldn p heldp} {
        set values [dict get $table $held]
        set closes {}
        foreach window [windows $table gate$sense $sense] { lappend closes [lindex $window 1] }
        set leads {}
        foreach edge [crossings $times $values [mid $values] rise] {
            if {$edge < $start || $edge >= $stop} continue
            foreach close $closes {
                if {$close > $edge && $close - $edge <= $lead_span} {
                    lappend leads [expr {($close - $edge) * 1e9}]
                    break
                }
            }
        }
        if {![llength $leads]} { error "no hold before a $sense closure in the last cycles" }
        set leads [lsort -real $leads]
        dict set result lead_${sense}_min_ns [lindex $leads 0]
        dict set result lead_${sense}_max_ns [lindex $leads end]
    }

    # limit cycle of the code
    set low Inf
    set high -Inf
    foreach t $times c [dict get $table code] {
        if {$t < $start || $t > $stop} continue
        if {$c < $low} { set low $c }
        if {$c > $high} { set high $c }
    }
    dict set result limit_cycle_lsb [expr {($high - $low) / 2.0}]
    dict set result code_final [lindex [dict get $table code] end]

    # code movement from a given time to the end
    if {$after ne ""} {
        set low Inf
        set high -Inf
        foreach t $times c [dict get $table code] {
            if {$t < $after} continue
            if {$c < $low} { set low $c }
            if {$c > $high} { set high $c }
        }
        if {$low == Inf} { error "no sample after [expr {$after * 1e6}] us" }
        dict set result code_moved_lsb [expr {$high - $low}]
    }
    return $result
}

# Usage: timing.tcl [--after US] [FILE], FILE by default $SIGNOFF_DIR/timing.txt
proc timing::main {argv} {
    set after {}
    if {[lindex $argv 0] eq "--after"} {
        set value [lindex $argv 1]
        if {![string is double -strict $value]} { error "--after needs a time in us" }
        set after [expr {$value * 1e-6}]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] > 1} { error "usage: timing.tcl \[--after US\] \[FILE\]" }
    if {[llength $argv]} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) timing.txt]
    } else {
        error "no waveform file named and no SIGNOFF_DIR"
    }
    set table [read_table $path]
    puts stderr "timing: [llength [dict get $table time]] samples in $path"
    dict for {name value} [figures $table $after] {
        puts [format "%s = %.4g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {timing::main $argv} message]} {
        puts stderr "timing: $message"
        exit 1
    }
}
