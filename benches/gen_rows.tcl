#!/usr/bin/env tclsh
if {$argc < 4} { puts stderr "usage: gen_rows.tcl NAME N_CAL row|track N_E|notx ..."; exit 2 }
lassign $argv name ncal mode
set charges [lrange $argv 3 end]
if {![string is integer -strict $ncal] || $ncal < 1 || $ncal > 4} { puts stderr "bad N_CAL: $ncal"; exit 2 }
if {$mode ni {row track}} { puts stderr "SHS_MODE is row or track, not $mode"; exit 2 }
foreach n $charges {
    if {$n ne "notx" && (![string is double -strict $n] || $n < 0)} { puts stderr "bad N_E: $n"; exit 2 }
}

# TIMING
# Calibration slots hold the pixel in reset with both holds tracking and tx pulsed as in a row,
# so pg's empty level is set by the same 130 ns transfer as a row's. A "notx" row is a dark read
# whose tx stays low. N_CAL 4 is the logic's whole calibration (rst_n rising at 300 ns, so En is
# at 350 + 100 n ns): slots 2 and 3 carry its fine phase, with tx low, and slot 2 the row
# driver's one sample in a row's order.
set row 1.2e-6
set fine [expr {$ncal == 4}]
set T0 [expr {$ncal * $row}]
set t_rows [format %.4g [expr {$T0 * 1e6}]]
set rows [llength $charges]
set tend [expr {$T0 + $rows * $row}]
proc ns {t} { format %.7gn [expr {$t * 1e9}] }
proc pwl {pts} { set s ""; foreach p $pts { append s " [ns [lindex $p 0]] [lindex $p 1]" }; return "pwl($s )" }
set hi {{vdd}} ; set lo 0 ; set txh {{vtx}}

# RESET
# After the last row rst_b stays high, so fd keeps its last level.
set p [list [list 0 $lo]]
for {set r 0} {$r < $rows} {incr r} {
    set t [expr {$T0 + $r * $row}]
    lappend p [list [expr {$t + 100e-9}] $lo] [list [expr {$t + 102e-9}] $hi]
    if {$r < $rows - 1} { lappend p [list [expr {$t + $row - 2e-9}] $hi] [list [expr {$t + $row}] $lo] }
}
set rst [pwl $p]

# TRANSFER GATE
# In the first slot tx is high from the start, with pg held (PHOTOGATE HOLD).
set p [list [list 0 $txh]]
set slots [concat [lrepeat $ncal 0] $charges]
for {set r [expr {-$ncal}]} {$r < $rows} {incr r} {
    set t [expr {$T0 + $r * $row}]
    set pulsed [expr {[lindex $slots [expr {$r + $ncal}]] ne "notx" && !($fine && $r + $ncal >= 2 && $r < 0)}]
    if {$r > -$ncal && $pulsed} { lappend p [list [expr {$t + 520e-9}] $lo] [list [expr {$t + 522e-9}] $txh] }
    if {$r == -$ncal || $pulsed} { lappend p [list [expr {$t + 650e-9}] $txh] [list [expr {$t + 652e-9}] $lo] }
}
set tx [pwl $p]

# PHOTOGATE HOLD
# pg is held at its empty level (benches/common.inc) except while a pulsed tx is fully high:
# released 3.5 ns after tx's edge ends, when tx's line (1 kohm and its capacitance, about 0.5 ns)
# has settled, so tx's last rise does not kick the released pg; taken again 1 ns before tx falls.
set p [list [list 0 1]]
for {set r [expr {-$ncal + 1}]} {$r < $rows} {incr r} {
    set t [expr {$T0 + $r * $row}]
    if {[lindex $slots [expr {$r + $ncal}]] eq "notx"} continue
    if {$fine && $r + $ncal >= 2 && $r < 0} continue
    lappend p [list [expr {$t + 525.5e-9}] 1] [list [expr {$t + 526e-9}] 0]
    lappend p [list [expr {$t + 648.5e-9}] 0] [list [expr {$t + 649e-9}] 1]
}
set pgh [pwl $p]

# SAMPLE LINES
# The fine phase's sample: shs falls at E25 (2850 ns), shr 50 ns later, shs tracks from 2920 to
# 3450 ns, and both hold until E40 (4350 ns), then track until the rows.
set p [list [list 0 $hi]]
if {$fine} { lappend p [list 2900e-9 $hi] [list 2901e-9 $lo] [list 4400e-9 $lo] [list 4401e-9 $hi] }
lappend p [list [expr {$T0 + 500e-9}] $hi] [list [expr {$T0 + 501e-9}] $lo]
for {set r 1} {$r < $rows} {incr r} {
    set t [expr {$T0 + $r * $row}]
    lappend p [list [expr {$t + 150e-9}] $lo] [list [expr {$t + 151e-9}] $hi]
    lappend p [list [expr {$t + 500e-9}] $hi] [list [expr {$t + 501e-9}] $lo]
}
set shr [pwl $p]
set p [list [list 0 $hi]]
if {$fine} {
    lappend p [list 2850e-9 $hi] [list 2851e-9 $lo] [list 2920e-9 $lo] [list 2921e-9 $hi]
    lappend p [list 3450e-9 $hi] [list 3451e-9 $lo] [list 4400e-9 $lo] [list 4401e-9 $hi]
}
lappend p [list $T0 $hi] [list [expr {$T0 + 1e-9}] $lo]
if {$mode eq "row"} {
    for {set r 0} {$r < $rows} {incr r} {
        set t [expr {$T0 + $r * $row}]
        lappend p [list [expr {$t + 520e-9}] $lo] [list [expr {$t + 521e-9}] $hi]
        lappend p [list [expr {$t + 1050e-9}] $hi] [list [expr {$t + 1051e-9}] $lo]
    }
} else {
    # track: the rows before the last sample in the row's order; the last one tracks from 520 ns on.
    for {set r 0} {$r < $rows - 1} {incr r} {
        set t [expr {$T0 + $r * $row}]
        lappend p [list [expr {$t + 520e-9}] $lo] [list [expr {$t + 521e-9}] $hi]
        lappend p [list [expr {$t + 1050e-9}] $hi] [list [expr {$t + 1051e-9}] $lo]
    }
    set t [expr {$T0 + ($rows - 1) * $row}]
    lappend p [list [expr {$t + 520e-9}] $lo] [list [expr {$t + 521e-9}] $hi]
}
set shs [pwl $p]

# PHOTOGATE CHARGE
# Electrons into pg are current out of pg: a 10 ns pulse from 527 ns, just after pg's release,
# so the transfer has the whole window. Calibration slots carry none. In track mode the last
# row's charge is left to the bench: a unit pulse on q_early at the same place and one on q_late
# from 559 ns, 40 ns after tx's rise and 80 ns before tx falls, each 1 V for 10 ns, with the row's
# electrons as the level of node n_e, which the bench may alter. (A .param here would not do: the
# settle bench picks its rows file by .if, and ngspice takes a .param from either branch.)
set qrows [expr {$mode eq "track" ? $rows - 1 : $rows}]
set p [list [list 0 0]]
for {set r 0} {$r < $qrows} {incr r} {
    set n [lindex $charges $r]
    if {$n eq "notx" || $n == 0} continue
    set t [expr {$T0 + $r * $row}]
    set i [format %.6g [expr {$n * 1.602176634e-19 / 10e-9}]]
    lappend p [list [expr {$t + 527e-9}] 0] [list [expr {$t + 528e-9}] $i]
    lappend p [list [expr {$t + 537e-9}] $i] [list [expr {$t + 538e-9}] 0]
}
set ipg [pwl $p]
set track ""
if {$mode eq "track"} {
    set n [lindex $charges end]
    if {$n eq "notx"} { puts stderr "the tracked row needs a charge, not notx"; exit 2 }
    set t [expr {$T0 + ($rows - 1) * $row}]
    set q {}
    foreach {node t1} [list q_early 527e-9 q_late 559e-9] {
        set a [expr {$t + $t1}]
        lappend q "v$node $node 0 [pwl [list [list 0 0] [list $a 0] [list [expr {$a + 1e-9}] 1] \
            [list [expr {$a + 10e-9}] 1] [list [expr {$a + 11e-9}] 0]]]"
    }
    set track "\n[join $q \n]\nvne n_e 0 $n"
}

set f [open [file join [file dirname [info script]] $name.rows.inc] w]
puts $f "* Row lines of bench $name: generated by benches/gen_rows.tcl ($argv); do not edit.
* rows start at $t_rows us; [llength $charges] rows; signal electrons: $charges
* ends at [format %.4g [expr {$tend * 1e6}]] us
vrst rst_s 0 $rst
vtx tx_s 0 $tx
vpgh pgh 0 $pgh
vshr shr_s 0 $shr
vshs shs_s 0 $shs
ipg pg 0 $ipg$track"
close $f
