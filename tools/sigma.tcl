#!/usr/bin/env tclsh
# Offset spread of a mismatch run

package require Tcl 8.6

namespace eval sigma {}

# One figure from each sample's log under a run folder
proc sigma::collect {folder name} {
    set logs [lsort -dictionary [glob -nocomplain -directory $folder -- */run.log]]
    if {![llength $logs]} { error "no sample logs under $folder" }
    set values {}
    foreach log $logs {
        set fh [open $log r]
        set text [read $fh]
        close $fh
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$log: no figure $name"
        }
        lappend values $value
    }
    return $values
}

# Mean and sample standard deviation
proc sigma::spread {values} {
    set n [llength $values]
    if {$n < 2} { error "need two samples or more, got $n" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    return [list $n $mean [expr {sqrt($sum / ($n - 1))}]]
}

# Usage: sigma.tcl FOLDER MV_PER_DEG
proc sigma::main {argv} {
    if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 1]] || [lindex $argv 1] <= 0} {
        error "usage: sigma.tcl FOLDER MV_PER_DEG (switch-node mV per degree of phase)"
    }
    lassign $argv folder per_degree
    lassign [spread [collect $folder offset_input_mv]] n mean input
    lassign [spread [collect $folder offset_switch_mv]] n switch_mean switch
    puts "samples = $n"
    puts [format "offset_input_mean_mv = %.4f" $mean]
    puts [format "offset_input_sigma_mv = %.4f" $input]
    puts [format "offset_switch_sigma_mv = %.4f" $switch]
    puts [format "offset_sigma_deg = %.4f" [expr {$switch / $per_degree}]]
}

if {[info script] eq $::argv0} {
    if {[catch {sigma::main $argv} message]} {
        puts stderr "sigma: $message"
        exit 1
    }
}
