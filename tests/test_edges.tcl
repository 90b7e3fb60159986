# Tests of the edge comparison between two time steps

source [file join $here .. tools edges.tcl]

# Table of two 8 us cycles; shifts move one signal's edges by the given time
proc edge_table {args} {
    array set shift {dr 0 strobe 0 gaten 0}
    array set shift $args
    set table [dict create]
    foreach name {time clk dr gaten gatep vmid strobe reln relp} { dict set table $name {} }
    set kinks {}
    for {set k 0} {$k < 2} {incr k} {
        set base [expr {$k * 8e-6}]
        foreach t {0 1e-6 1.002e-6 2e-6 2.002e-6 3e-6 3.001e-6 3.1e-6 3.101e-6 4e-6 4.002e-6 5e-6 5.002e-6} {
            lappend kinks [expr {$base + $t}]
            foreach name {dr strobe gaten} {
                lappend kinks [expr {$base + $t + $shift($name)}]
            }
        }
    }
    for {set i 0} {$i <= 160} {incr i} { lappend kinks [expr {$i * 1e-7}] }
    set times [lsort -real -unique $kinks]
    foreach t $times {
        set local [expr {fmod($t, 8e-6)}]
        dict lappend table time $t
        dict lappend table clk [expr {$local < 4e-6 ? 1.8 : 0.0}]
        set d [expr {fmod($t - $shift(dr), 8e-6)}]
        dict lappend table dr [expr {$d < 1e-6 ? 0.0 : ($d < 1.002e-6 ? 1.8 * ($d - 1e-6) / 2e-9 : ($d < 5e-6 ? 1.8 : ($d < 5.002e-6 ? 1.8 - 1.8 * ($d - 5e-6) / 2e-9 : 0.0)))}]
        set g [expr {fmod($t - $shift(gaten), 8e-6)}]
        dict lappend table gaten [expr {$g < 2e-6 ? 5.0 : ($g < 2.002e-6 ? 5.0 - 5.0 * ($g - 2e-6) / 2e-9 : ($g < 4e-6 ? 0.0 : ($g < 4.002e-6 ? 5.0 * ($g - 4e-6) / 2e-9 : 5.0)))}]
        dict lappend table gatep 0.0
        dict lappend table vmid 2.5
        set s [expr {fmod($t - $shift(strobe), 8e-6)}]
        dict lappend table strobe [expr {$s < 3e-6 ? 0.0 : ($s < 3.001e-6 ? 1.8 * ($s - 3e-6) / 1e-9 : ($s < 3.1e-6 ? 1.8 : ($s < 3.101e-6 ? 1.8 - 1.8 * ($s - 3.1e-6) / 1e-9 : 0.0)))}]
        dict lappend table reln [expr {$local > 1.9e-6 && $local < 4.1e-6 ? 1.8 : 0.0}]
        dict lappend table relp [expr {$local > 5.9e-6 && $local < 7.9e-6 ? 1.8 : 0.0}]
    }
    return $table
}

set coarse [edges::of [edge_table]]
set fine [edges::of [edge_table dr 1.5e-9]]
set shift [edges::largest_shift [dict get $coarse dr] [dict get $fine dr] 15e-6]
check "DR moved 1.5 ns" {abs($shift - 1.5e-9) < 1e-11} "got $shift"
set shift [edges::largest_shift [dict get $coarse gaten_close] [dict get $fine gaten_close] 15e-6]
check "gate left alone" {$shift < 1e-12} "got $shift"

set fine [edges::of [edge_table gaten -3e-9 strobe 0.4e-9]]
set shift [edges::largest_shift [dict get $coarse gaten_open] [dict get $fine gaten_open] 15e-6]
check "gate opened 3 ns earlier" {abs($shift - 3e-9) < 1e-11} "got $shift"
set shift [edges::largest_shift [dict get $coarse strobe] [dict get $fine strobe] 15e-6]
check "strobe moved 0.4 ns" {abs($shift - 0.4e-9) < 1e-11} "got $shift"

set fine [edges::of [edge_table strobe 200e-9]]
check "an edge with no partner fails" {[fails {edges::largest_shift [dict get $coarse strobe] [dict get $fine strobe] 15e-6}]} "paired edges 200 ns apart"
check "no edge fails" {[fails {edges::largest_shift {} {1e-6} 15e-6}]} "compared empty lists"
