# Tests of the loop timing measurement

source [file join $here .. tools timing.tcl]

set scratch [file join $here .. build tests]
file mkdir $scratch

# Trapezoid from low to high between t_on and t_off, with edges of width edge
proc pulse_at {t t_on t_off low high edge} {
    if {$t <= $t_on || $t >= $t_off + $edge} { return $low }
    if {$t < $t_on + $edge} { return [expr {$low + ($high - $low) * ($t - $t_on) / $edge}] }
    if {$t <= $t_off} { return $high }
    return [expr {$high - ($high - $low) * ($t - $t_off) / $edge}]
}

# Value of a periodic pulse train: the pulse of cycle k spans on(k) to off(k)
proc train {t period on_offset off_offset low high edge} {
    set k [expr {int(floor(($t - $on_offset) / $period))}]
    set value $low
    foreach j [list [expr {$k - 1}] $k [expr {$k + 1}]] {
        set base [expr {$j * $period}]
        set v [pulse_at $t [expr {$base + $on_offset}] [expr {$base + $off_offset}] $low $high $edge]
        if {$v != $low} { set value $v }
    }
    return $value
}

# Kinks of a periodic pulse train over cycles 0 to 9
proc train_kinks {period on_offset off_offset edge} {
    set kinks {}
    for {set k -1} {$k <= 10} {incr k} {
        set base [expr {$k * $period}]
        foreach t [list $on_offset [expr {$on_offset + $edge}] $off_offset [expr {$off_offset + $edge}]] {
            lappend kinks [expr {$base + $t}]
        }
    }
    return $kinks
}

# Write ten 8 us cycles with known timing; options change one feature each
proc write_timing {path args} {
    array set option {
        skew 20e-9 dr_delay 45e-9 tri_offset 1e-3 steps {3 3e-3 7 2e-3}
        lead_n 5e-9 lead_p 7e-9 double_p -1 columns {} garble 0
    }
    array set option $args
    set period 8e-6
    set half 1e-6
    set edge 2e-9
    set centre_n 30e-9
    set centre_p [expr {$period / 2 + 30e-9 + $option(skew)}]
    set names {time clk dr gaten gatep vmid vtri vrefm vhalf code reln relp heldn heldp}
    foreach name $option(columns) { set names [lsearch -all -inline -not -exact $names $name] }

    # gate crossings of VMID +/- 1 V, from the edge shapes
    set close_n [expr {$centre_n + $half - $edge + 0.7 * $edge}]
    set close_p [expr {$centre_p + $half - $edge + 0.7 * $edge}]
    set reln_off [expr {$centre_n + $half + 20e-9}]
    set relp_off [expr {$centre_p + $half + 20e-9}]

    # pulse trains: name, on, off, low, high, edge
    set trains [list \
        clk 0 [expr {$period / 2}] 0 1.8 4e-9 \
        dr $option(dr_delay) [expr {$period / 2 + $option(dr_delay)}] 0 1.8 $edge \
        gaten [expr {$centre_n - $half}] [expr {$centre_n + $half - $edge}] 5.0 0.0 $edge \
        gatep [expr {$centre_p - $half}] [expr {$centre_p + $half - $edge}] 0.0 5.0 $edge \
        reln [expr {$centre_n - $half - 10e-9}] $reln_off 0 1.8 0.5e-9 \
        relp [expr {$centre_p - $half - 10e-9}] $relp_off 0 1.8 0.5e-9 \
        heldn [expr {$close_n - $option(lead_n) - 0.1e-9}] [expr {$close_n + 15e-9}] 0 1.8 0.2e-9 \
        heldn_early [expr {$centre_n - $half - 9e-9}] [expr {$centre_n - $half - 4e-9}] 0 1.8 0.2e-9 \
        heldp [expr {$close_p - $option(lead_p) - 0.1e-9}] [expr {$close_p + 15e-9}] 0 1.8 0.2e-9]

    # time points: a coarse grid and every kink, so that interpolation is exact
    set times {}
    for {set i 0} {$i <= 4000} {incr i} { lappend times [expr {$i * 20e-9}] }
    foreach {name on off low high width} $trains {
        lappend times {*}[train_kinks $period $on $off $width]
    }
    foreach {cycle size} $option(steps) {
        set t0 [expr {$cycle * $period + $reln_off}]
        lappend times $t0 [expr {$t0 + 1e-9}] [expr {$t0 + 60e-9}] [expr {$t0 + 61e-9}]
    }
    if {$option(double_p) >= 0} {
        lappend times {*}[train_kinks $period [expr {$centre_p + $half + 80e-9}] [expr {$centre_p + $half + 160e-9}] $edge]
    }
    set times [lsort -real -unique [lmap t $times {expr {$t >= 0 && $t <= 10 * $period ? $t : [continue]}}]]

    set fh [open $path w]
    puts $fh [join [lmap name $names {expr {$name eq "time" ? "time" : "v(xdut.xcore.$name)"}}] " "]
    set row_count 0
    foreach t $times {
        set k [expr {int(floor($t / $period))}]
        set base [expr {$k * $period}]
        foreach {name on off low high width} $trains {
            set value($name) [train $t $period $on $off $low $high $width]
        }
        set value(heldn) [expr {max($value(heldn), $value(heldn_early))}]
        if {$k == $option(double_p)} {
            set second [pulse_at $t [expr {$base + $centre_p + $half + 80e-9}] [expr {$base + $centre_p + $half + 160e-9}] 0.0 5.0 $edge]
            if {$second > $value(gatep)} { set value(gatep) $second }
        }
        set value(vmid) 2.5

        # triangle with its peaks on the CLK edges
        set phase [expr {($t - $base) / $period}]
        set tri [expr {$phase < 0.5 ? 1.0 - 4.0 * $phase : -3.0 + 4.0 * $phase}]
        set value(vrefm) 0.36
        set value(vtri) [expr {0.36 + $option(tri_offset) + 0.2 * $tri}]
        set value(vhalf) 0.9
        foreach {cycle size} $option(steps) {
            if {$k == $cycle} {
                set value(vhalf) [expr {0.9 + [pulse_at $t [expr {$base + $reln_off}] [expr {$base + $reln_off + 60e-9}] 0 $size 1e-9]}]
            }
        }
        set value(code) [expr {90 + ($k % 2)}]

        set row [list $t]
        foreach name [lrange $names 1 end] { lappend row $value($name) }
        incr row_count
        if {$option(garble) && $row_count == 500} { lset row 3 nan? }
        puts $fh [join $row " "]
    }
    close $fh
}

# Known timing
set path [file join $scratch timing_known.txt]
write_timing $path
set figures [timing::figures [timing::read_table $path]]
puts "timing: [dict get $figures window_skew_ns] ns skew"
check "triangle mean error 1 mV" {abs([dict get $figures tri_mean_error_mv] - 1.0) < 0.05} "got [dict get $figures tri_mean_error_mv]"
check "window skew +20 ns" {abs([dict get $figures window_skew_ns] - 20.0) < 0.5} "got [dict get $figures window_skew_ns]"
check "DR 16 ns after the N centre" {abs([dict get $figures dr_offset_n_ns] - 16.0) < 0.5} "got [dict get $figures dr_offset_n_ns]"
check "DR 4 ns before the P centre" {abs([dict get $figures dr_offset_p_ns] + 4.0) < 0.5} "got [dict get $figures dr_offset_p_ns]"
check "DR offset is the larger one" {abs([dict get $figures dr_offset_ns] - 16.0) < 0.5} "got [dict get $figures dr_offset_ns]"
check "one N window a cycle" {[dict get $figures windows_n_max] == 1 && [dict get $figures windows_n_min] == 1} "got $figures"
check "one P window a cycle" {[dict get $figures windows_p_max] == 1 && [dict get $figures windows_p_min] == 1} "got $figures"
check "VHALF step 3 mV" {abs([dict get $figures reset_step_vhalf_mv] - 3.0) < 0.1} "got [dict get $figures reset_step_vhalf_mv]"
check "no triangle step" {[dict get $figures reset_step_vtri_mv] < 0.1} "got [dict get $figures reset_step_vtri_mv]"
check "N lead 5 ns" {abs([dict get $figures lead_n_min_ns] - 5.0) < 0.3 && abs([dict get $figures lead_n_max_ns] - 5.0) < 0.3} "got [dict get $figures lead_n_min_ns]"
check "P lead 7 ns" {abs([dict get $figures lead_p_min_ns] - 7.0) < 0.3} "got [dict get $figures lead_p_min_ns]"
check "limit cycle half an LSB" {abs([dict get $figures limit_cycle_lsb] - 0.5) < 1e-9} "got [dict get $figures limit_cycle_lsb]"

# Opposite signs read opposite
write_timing $path skew -45e-9 dr_delay 10e-9 tri_offset -2e-3
set figures [timing::figures [timing::read_table $path]]
check "window skew -45 ns" {abs([dict get $figures window_skew_ns] + 45.0) < 0.5} "got [dict get $figures window_skew_ns]"
check "DR 19 ns before the N centre" {abs([dict get $figures dr_offset_n_ns] + 19.0) < 0.5} "got [dict get $figures dr_offset_n_ns]"
check "DR 26 ns after the P centre" {abs([dict get $figures dr_offset_p_ns] - 26.0) < 0.5} "got [dict get $figures dr_offset_p_ns]"
check "DR offset picks the P side when larger" {abs([dict get $figures dr_offset_ns] - 26.0) < 0.5} "got [dict get $figures dr_offset_ns]"
check "triangle mean error -2 mV" {abs([dict get $figures tri_mean_error_mv] + 2.0) < 0.05} "got [dict get $figures tri_mean_error_mv]"

# Largest step in either order
write_timing $path steps {3 2e-3 7 3e-3}
set figures [timing::figures [timing::read_table $path]]
check "VHALF step 3 mV when last" {abs([dict get $figures reset_step_vhalf_mv] - 3.0) < 0.1} "got [dict get $figures reset_step_vhalf_mv]"

# Leads swapped between the switches
write_timing $path lead_n 8e-9 lead_p 3e-9
set figures [timing::figures [timing::read_table $path]]
check "N lead 8 ns, P lead 3 ns" {abs([dict get $figures lead_n_min_ns] - 8.0) < 0.3 && abs([dict get $figures lead_p_min_ns] - 3.0) < 0.3} "got $figures"

# A second PMOS opening in one cycle
write_timing $path double_p 6
set figures [timing::figures [timing::read_table $path]]
check "double P window counted" {[dict get $figures windows_p_max] == 2 && [dict get $figures windows_p_min] == 1} "got $figures"
check "skew kept over the clean cycles" {abs([dict get $figures window_skew_ns] - 20.0) < 0.5} "got [dict get $figures window_skew_ns]"

# Code movement after a given time
set figures [timing::figures [timing::read_table $path] 70e-6]
check "code moves 1 LSB after 70 us" {[dict get $figures code_moved_lsb] == 1} "got $figures"

# Missing and garbled input fails
write_timing $path columns {heldp}
check "missing column fails" {[fails {timing::read_table $path}]} "read a table without heldp"
write_timing $path garble 1
check "garbled number fails" {[fails {timing::read_table $path}]} "read a garbled table"
check "missing file fails" {[fails {timing::read_table [file join $scratch none.txt]}]} "read a missing file"
set fh [open $path w]
puts $fh "time v(clk) v(dr) v(gaten) v(gatep) v(vmid) v(vtri) v(vrefm) v(vhalf) v(code) v(reln) v(relp) v(heldn) v(heldp)"
for {set i 0} {$i < 100} {incr i} { puts $fh "[expr {$i * 1e-8}] 0 0 5 0 2.5 0.36 0.36 0.9 90 0 0 0 0" }
close $fh
check "too few cycles fails" {[fails {timing::figures [timing::read_table $path]}]} "judged a record with no CLK edge"
