# Tests of the offset spread

source [file join $here .. tools sigma.tcl]

set scratch [file join $here .. build tests sigma]
file delete -force $scratch

# A run folder with one log a sample
proc write_samples {folder values} {
    set k 0
    foreach value $values {
        incr k
        file mkdir [file join $folder tt_sample_$k]
        set fh [open [file join $folder tt_sample_$k run.log] w]
        puts $fh "offset_switch_mv = [expr {$value * 3.5}]"
        puts $fh "offset_input_mv = $value"
        close $fh
    }
}

write_samples $scratch {1.0 -1.0 1.0 -1.0}
lassign [sigma::spread [sigma::collect $scratch offset_input_mv]] n mean spread
check "four samples read" {$n == 4 && abs($mean) < 1e-12} "got $n samples, mean $mean"
check "sample standard deviation" {abs($spread - sqrt(4.0 / 3.0)) < 1e-9} "got $spread"
check "one sample fails" {[fails {sigma::spread {1.0}}]} "took one sample"
file delete [file join $scratch tt_sample_2 run.log]
file mkdir [file join $scratch tt_sample_2]
set fh [open [file join $scratch tt_sample_2 run.log] w]
puts $fh "ngspice stopped"
close $fh
check "a log without the figure fails" {[fails {sigma::collect $scratch offset_input_mv}]} "took a log without the figure"
check "an empty folder fails" {[fails {sigma::collect [file join $scratch none] offset_input_mv}]} "read an empty folder"
