# Tests of the run-time reading

source [file join $here .. tools runtime.tcl]
set scratch [file join $here .. build tests]
file mkdir $scratch

# Two analyses add up
set path [file join $scratch run_two.log]
set fh [open $path w]
puts $fh "No. of Data Rows : 626\nTotal analysis time (seconds) = 12.5\nTotal elapsed time (seconds) = 20\n"
puts $fh "Total analysis time (seconds) = 2.25"
close $fh
set seconds [runtime::from_log $path]
check "two analyses add to 14.75 s" {abs($seconds - 14.75) < 1e-9} "got $seconds"

# Elapsed time is not analysis time
set path [file join $scratch run_elapsed.log]
set fh [open $path w]; puts $fh "Total elapsed time (seconds) = 20"; close $fh
check "elapsed time alone fails" [fails {runtime::from_log $path}] "accepted"

set fh [open $path w]; puts $fh "Total analysis time (seconds) = fast"; close $fh
check "garbled time fails" [fails {runtime::from_log $path}] "accepted"
check "missing log fails" [fails {runtime::from_log [file join $scratch none.log]}] "accepted"
