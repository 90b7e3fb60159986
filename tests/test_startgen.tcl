# Tests of the settled-start generator

source [file join $here .. tools startgen.tcl]

set scratch [file join $here .. build tests]
file mkdir $scratch

# Write a settle log with the given drift and one figure left out
proc write_settle {path drift {leave_out ""}} {
    set fh [open $path w]
    puts $fh "Circuit: tapcoiltune triangle block settled at 123 and 125 kHz"
    set value 0.1
    foreach frequency {123 125} {
        foreach state {vtri sum filter integrator hold first ramp} {
            set name ${state}_$frequency
            if {$name ne $leave_out} { puts $fh [format "%-20s=  %.5e" $name $value] }
            set value [expr {$value + 0.1}]
        }
        puts $fh "hold_drift_${frequency}_mv =  $drift"
    }
    puts $fh "Total analysis time (seconds) = 12.5"
    close $fh
}

set path [file join $scratch settle.log]
write_settle $path 0.2
set states [startgen::states_of [startgen::read_figures $path] tt]
check "settle states read" {abs([dict get $states vtri_123] - 0.1) < 1e-9 && abs([dict get $states ramp_125] - 1.4) < 1e-9} "got $states"

set by_corner [dict create tt $states ss [dict map {k v} $states {expr {$v + 1.0}}] ff [dict map {k v} $states {expr {$v + 2.0}}]]
set text [startgen::render $by_corner]
check "ss and ff land on their own sides" {[string match "*start_vtri_123 = 'vgate < 4.75 ? 1.1 : (vgate > 5.25 ? 2.1 : 0.1)'*" $text]} "got $text"

write_settle $path 3.0
check "a drifting servo fails" {[fails {startgen::states_of [startgen::read_figures $path] tt}]} "took a drifting block"
write_settle $path 0.2 hold_125
check "a missing state fails" {[fails {startgen::states_of [startgen::read_figures $path] tt}]} "took a log without hold_125"
check "a missing log fails" {[fails {startgen::read_figures [file join $scratch none.log]}]} "read a missing log"
