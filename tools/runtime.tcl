#!/usr/bin/env tclsh
# Run time of an ngspice run

namespace eval runtime {}

# Seconds of analysis that ngspice reported in its log
proc runtime::from_log {path} {
    if {![file readable $path]} { error "no log $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set seconds {}
    foreach {all value} [regexp -all -inline -line {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)} $text] {
        if {![string is double -strict $value]} { error "$path: unreadable analysis time $value" }
        lappend seconds $value
    }
    if {![llength $seconds]} { error "$path: no analysis time" }
    return [tcl::mathop::+ {*}$seconds]
}

proc runtime::main {argv} {
    if {[llength $argv]} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        error "no log named and no SIGNOFF_DIR"
    }
    puts [format "run_time_s = %.1f" [from_log $path]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {runtime::main $argv} message]} {
        puts stderr "runtime: $message"
        exit 1
    }
}
