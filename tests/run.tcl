#!/usr/bin/env tclsh
# Tests of the project's own measurements

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]

foreach test [lsort [glob -directory $here test_*.tcl]] {
    puts "== [file tail $test]"
    source $test
}

puts "measurements: $passed passed, $failed failed"
exit [expr {$failed > 0}]
