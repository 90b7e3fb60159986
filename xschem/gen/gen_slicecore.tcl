# Slice core schematic
source [file join [file dirname [info script]] schlib.tcl]

# drop drain and source resistance: every device here is small
set fet_junctions [string map [list {nrd="'0.29 / W'" nrs="'0.29 / W'"} {nrd=0 nrs=0}] $fet_junctions]

# One comparator: OUT high while INP is below INN
proc comparator {side x0 y0 inp inn out isnk} {
    set s $side
    set note [expr {$side eq "N"}]

    # bias and power-down
    mos pfet_01v8 MB0$s 20 1 4 [expr {$x0 - 300}] [expr {$y0 - 400}] $isnk $isnk VDDA VDDA [expr {$note ? "W/L 20/1: 5 uA diode, low overdrive keeps ISNK at 0.5 V at ss" : ""}]
    mos pfet_01v8 MPD$s 1 0.15 1 [expr {$x0 - 300}] [expr {$y0 - 150}] $isnk EN VDDA VDDA [expr {$note ? "W/L 1/0.15: pulls the bias gate to VDDA in power-down" : ""}]

    # input stage
    mos pfet_01v8 MT1$s 40 1 8 [expr {$x0 + 200}] [expr {$y0 - 400}] TAIL1$s $isnk VDDA VDDA [expr {$note ? "W/L 40/1: 10 uA tail, regular Vt for power-down leakage, 0.2 V drop at 0.7 V input at ss" : ""}]
    mos pfet_01v8_lvt M1$s 100 1.5 10 [expr {$x0 + 200}] [expr {$y0 - 200}] D1$s $inp TAIL1$s VDDA [expr {$note ? "W/L 100/1.5: 150 um2 sets 1.3 mV pair sigma, weak inversion for gain; drawn as two halves about the core centre" : ""}]
    mos pfet_01v8_lvt M2$s 100 1.5 10 [expr {$x0 + 200}] $y0 D2$s $inn TAIL1$s VDDA [expr {$note ? "W/L 100/1.5: matched to M1" : ""}]
    res R1$s 0.69 126 [expr {$x0 + 200}] [expr {$y0 + 200}] D1$s VSS [expr {$note ? "0.69/126: 60 k, 0.3 V load keeps the pair saturated at 0.1 V input, gain 6; two halves about the centre" : ""}]
    res R2$s 0.69 126 [expr {$x0 + 200}] [expr {$y0 + 400}] D2$s VSS [expr {$note ? "0.69/126: matched to R1" : ""}]

    # second stage
    mos pfet_01v8 MT2$s 40 1 8 [expr {$x0 + 800}] [expr {$y0 - 400}] TAIL2$s $isnk VDDA VDDA [expr {$note ? "W/L 40/1: 10 uA tail, matched to MT1" : ""}]
    mos pfet_01v8_lvt M3$s 10 1 2 [expr {$x0 + 800}] [expr {$y0 - 200}] X$s D1$s TAIL2$s VDDA [expr {$note ? "W/L 10/1: mismatch over the first-stage gain is 0.6 mV" : ""}]
    mos pfet_01v8_lvt M4$s 10 1 2 [expr {$x0 + 800}] $y0 DN$s D2$s TAIL2$s VDDA [expr {$note ? "W/L 10/1: matched to M3" : ""}]
    mos nfet_01v8_lvt M5$s 2 2 1 [expr {$x0 + 800}] [expr {$y0 + 200}] DN$s DN$s VSS VSS [expr {$note ? "W/L 2/2: mirror, DN below the second-stage tail at ss" : ""}]
    mos nfet_01v8_lvt M6$s 2 2 1 [expr {$x0 + 800}] [expr {$y0 + 400}] X$s DN$s VSS VSS [expr {$note ? "W/L 2/2: matched to M5" : ""}]
    res RX$s 0.35 99.4 [expr {$x0 + 1200}] [expr {$y0 + 200}] X$s DN$s [expr {$note ? "0.35/99.4: 100 k holds X symmetric about DN, gain 3, 4 ns pole" : ""}]

    # level shift to VDDA
    mos nfet_01v8_lvt M9R$s 2 2 1 [expr {$x0 + 1700}] [expr {$y0 + 200}] YR$s DN$s VSS VSS [expr {$note ? "W/L 2/2: replica of M5, 5 uA reference" : ""}]
    mos nfet_01v8_lvt M9$s 2 2 1 [expr {$x0 + 1700}] [expr {$y0 + 400}] Y$s X$s VSS VSS [expr {$note ? "W/L 2/2: replica of M5, balanced at X = DN" : ""}]
    mos pfet_01v8_lvt MP1$s 4 1.5 1 [expr {$x0 + 1700}] [expr {$y0 - 400}] YR$s YR$s VDDA VDDA [expr {$note ? "W/L 4/1.5: mirror diode, YR at VDDA less Vsg" : ""}]
    mos pfet_01v8_lvt MLY$s 4 1.5 1 [expr {$x0 + 1700}] [expr {$y0 - 200}] Y$s YR$s VDDA VDDA [expr {$note ? "W/L 4/1.5: matched to MP1, 5 uA limits the M9 current" : ""}]
    res RY1$s 0.35 99.4 [expr {$x0 + 2100}] [expr {$y0 - 300}] Y$s RY1$s [expr {$note ? "0.35/99.4: RY 300 k in three, holds Y about YR, gain 20" : ""}]
    res RY2$s 0.35 99.4 [expr {$x0 + 2100}] [expr {$y0 - 100}] RY1$s RY2$s [expr {$note ? "0.35/99.4: second third of RY" : ""}]
    res RY3$s 0.35 99.4 [expr {$x0 + 2100}] [expr {$y0 + 100}] RY2$s YR$s [expr {$note ? "0.35/99.4: last third of RY" : ""}]

    # decision stage and output
    mos pfet_01v8_lvt M10$s 4 1.5 1 [expr {$x0 + 2600}] [expr {$y0 - 200}] Z$s Y$s VDDA VDDA [expr {$note ? "W/L 4/1.5: replica of MP1, balanced at Y = YR" : ""}]
    mos nfet_01v8_lvt M11$s 2 2 1 [expr {$x0 + 2600}] [expr {$y0 + 200}] Z$s DN$s VSS VSS [expr {$note ? "W/L 2/2: replica of M9R, 5 uA pull-down" : ""}]
    mos pfet_01v8 MIP$s 0.84 0.15 1 [expr {$x0 + 3000}] [expr {$y0 - 200}] ZB$s Z$s VDDA VDDA [expr {$note ? "W/L 0.84/0.15: light load on Z" : ""}]
    mos nfet_01v8 MIN$s 0.42 0.15 1 [expr {$x0 + 3000}] [expr {$y0 + 200}] ZB$s Z$s VSS VSS [expr {$note ? "W/L 0.42/0.15: light load on Z" : ""}]
    mos pfet_01v8 MOP$s 1 0.35 1 [expr {$x0 + 3400}] [expr {$y0 - 200}] $out ZB$s VDDA VDDA [expr {$note ? "W/L 1/0.35: 20 fF load in 0.1 ns" : ""}]
    mos nfet_01v8 MON$s 0.5 0.35 1 [expr {$x0 + 3400}] [expr {$y0 + 200}] $out ZB$s VSS VSS [expr {$note ? "W/L 0.5/0.35: 20 fF load in 0.1 ns" : ""}]

    # power-down clamps
    mos pfet_01v8 MEP$s 0.42 0.15 1 [expr {$x0 + 3800}] [expr {$y0 - 200}] ENB$s EN VDDA VDDA [expr {$note ? "W/L 0.42/0.15: minimum, static" : ""}]
    mos nfet_01v8 MEN$s 0.42 0.15 1 [expr {$x0 + 3800}] [expr {$y0 + 200}] ENB$s EN VSS VSS [expr {$note ? "W/L 0.42/0.15: minimum, static" : ""}]
    mos nfet_01v8 MXD$s 0.42 0.15 1 [expr {$x0 + 4200}] [expr {$y0 + 200}] X$s ENB$s VSS VSS [expr {$note ? "W/L 0.42/0.15: holds X low in power-down" : ""}]
    mos pfet_01v8 MYU$s 0.42 0.15 1 [expr {$x0 + 4200}] [expr {$y0 - 200}] Y$s EN VDDA VDDA [expr {$note ? "W/L 0.42/0.15: holds Y and YR high, M10 off in power-down" : ""}]
    mos nfet_01v8 MZD$s 0.42 0.15 1 [expr {$x0 + 4600}] [expr {$y0 + 200}] Z$s ENB$s VSS VSS [expr {$note ? "W/L 0.42/0.15: holds Z low, OUT low in power-down" : ""}]
}

sch_begin
note -800 -3100 {Generated by xschem/gen/gen_slicecore.tcl: edit the script and run it, not this file}

# ports in order
pin iopin -600 -700 VDDA
pin iopin -600 -680 VSS
pin ipin -600 -660 VTRI
pin ipin -600 -640 VTUNEP
pin ipin -600 -620 VTUNEN
pin iopin -600 -600 VREFM
pin iopin -600 -580 NC0
pin iopin -600 -560 PC0
pin opin -600 -540 WINN
pin opin -600 -520 WINP
pin iopin -600 -500 ISNKN
pin iopin -600 -480 ISNKP
pin ipin -600 -460 EN

# NMOS window: high while VTRI is above VTUNEP
comparator N 0 0 VTRI VTUNEP WINN ISNKN

# PMOS window: high while VTRI is below VTUNEN
comparator P 0 1400 VTUNEN VTRI WINP ISNKP

# offset g of the string on each side of VREFM
res RNG 2.85 31.58 0 2400 VREFM NC0 {2.85/31.58: 37 LSB, the offset g, drawn like the DAC segments to track them; two halves each side, interleaved}
res RPG 2.85 31.58 200 2400 PC0 VREFM

sch_write [lindex $argv 0]
