#!/usr/bin/env tclsh
# Edge times of two runs of one deck compared

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] timing.tcl]

namespace eval edges {
    # edges farther apart than this are not the same edge, s
    variable pairing 50e-9
}

# Edge lists of one run: switch gates at VMID +/- the threshold, logic signals at mid level
proc edges::of {table} {
    set result [dict create]
    foreach sense {n p} {
        set opens {}
        set closes {}
        foreach window [timing::windows $table gate$sense $sense] {
            lassign $window open close
            lappend opens $open
            lappend closes $close
        }
        dict set result gate${sense}_open $opens
        dict set result gate${sense}_close $closes
    }
    set times [dict get $table time]
    foreach name {dr strobe reln relp} {
        if {![dict exists $table $name]} { error "no column $name" }
        set values [dict get $table $name]
        dict set result $name [timing::crossings $times $values [timing::mid $values] both]
    }
    return $result
}

# Largest shift of any edge between two edge lists, over the span both cover
proc edges::largest_shift {first second until} {
    variable pairing
    set largest 0.0
    set count 0
    foreach edge $first {
        if {$edge > $until} break
        set best {}
        foreach other $second {
            if {$best eq "" || abs($other - $edge) < abs($best)} { set best [expr {$other - $edge}] }
        }
        if {$best eq "" || abs($best) > $pairing} {
            error "an edge at [format %.3f [expr {$edge * 1e6}]] us has no partner"
        }
        if {abs($best) > $largest} { set largest [expr {abs($best)}] }
        incr count
    }
    if {!$count} { error "no edge to compare" }
    return $largest
}

# Usage: edges.tcl COARSE FINE: both wrdata tables with the strobe column
proc edges::main {argv} {
    if {[llength $argv] != 2} { error "usage: edges.tcl COARSE FINE" }
    lassign $argv coarse fine
    lappend timing::columns strobe
    set a [timing::read_table $coarse]
    set b [timing::read_table $fine]
    set until [expr {min([lindex [dict get $a time] end], [lindex [dict get $b time] end]) - $edges::pairing}]
    set edges_a [of $a]
    set edges_b [of $b]
    set worst 0.0
    dict for {name list} $edges_a {
        set shift [largest_shift $list [dict get $edges_b $name] $until]
        puts [format "%s_shift_ns = %.3f" $name [expr {$shift * 1e9}]]
        if {$shift > $worst} { set worst $shift }
    }
    puts [format "edge_shift_ns = %.3f" [expr {$worst * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {edges::main $argv} message]} {
        puts stderr "edges: $message"
        exit 1
    }
}
