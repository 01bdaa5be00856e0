#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches column_ok.tcl]
proc check {name cond msg} { puts [expr {$cond ? "PASS $name" : "FAIL $name: $msg"}] }
proc parts_text {parts} { set t ""; foreach kv $parts { lassign [split $kv =] k v; append t "$k = $v\n" }; return $t }
set f [open [file join $root tests cases column_ok_cases.txt]]; set lines [split [read $f] \n]; close $f
set n 0
foreach line $lines {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
    lassign [split $line |] name parts expect
    set name [string trim $name]; incr n
    if {[catch {column_ok::judge [column_ok::read_parts [parts_text $parts]]} out]} { check $name 0 "error: $out"; continue }
    set bad {}
    foreach kv $expect {
        lassign [split $kv =] k v
        set got [dict get $out $k]
        if {$k in {ok saturated f2_code}} { if {$got != $v} { lappend bad "$k=$got (want $v)" } } elseif {abs($got - $v) > 1e-6 * max(1.0, abs($v))} { lappend bad "$k=$got (want $v)" }
    }
    check $name [expr {[llength $bad] == 0}] [join $bad ", "]
}
check cases_read [expr {$n >= 10}] "only $n cases read"
set good "cal_done_us = 4.25\ntrim_code = 32\nc1_code = 15\nc2_code = 15\nf1_code = 15\ncds_dark1_mv = 0.5\ncds_5k_mv = 150\ncds_10k_mv = 300\ncds_dark2_mv = 0.9\nmax_vgs_v = 3.3\n"
check missing_part [catch {column_ok::read_parts [string map {"cds_5k_mv = 150\n" ""} $good]}] "a missing part was accepted"
set prefixed [string map {"cal_done_us" "tran1.cal_done_us" "max_vgs_v" "const.max_vgs_v"} $good]
check plot_prefix [expr {![catch {column_ok::read_parts $prefixed} got] && [dict get $got max_vgs_v] == 3.3 && [dict get $got cal_done_us] == 4.25}] "tran1./const. prefixed lines not read: $got"
check garbled_text [catch {column_ok::read_parts [string map {"= 150" "= abc"} $good]}] "a non-numeric part was accepted"
check garbled_nan [catch {column_ok::read_parts [string map {"= 150" "= nan"} $good]}] "nan was accepted"
set tmp [file join $root build test_column_ok]; file mkdir $tmp
set fh [open [file join $tmp run.log] w]; puts -nonewline $fh [string map {"c1_code = 15\n" ""} $good]; close $fh
check cli_fails_on_missing [catch {exec tclsh [file join $root benches column_ok.tcl] [file join $tmp run.log]}] "the command line passed a log with a missing part"
check cli_fails_no_file [catch {exec tclsh [file join $root benches column_ok.tcl] [file join $tmp none.log]}] "the command line passed a missing file"

# PHOTOGATE HOLD SPLIT
set f [open [file join $root tests cases hold_split_cases.txt]]; set lines [split [read $f] \n]; close $f
set n 0
foreach line $lines {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
    lassign [split $line |] name parts expect
    set name "hold_[string trim $name]"; incr n
    if {[catch {column_ok::hold_split [column_ok::read_parts [parts_text $parts] $column_ok::hold_parts]} out]} { check $name 0 "error: $out"; continue }
    set bad {}
    foreach kv $expect {
        lassign [split $kv =] k v
        set got [dict get $out $k]
        if {abs($got - $v) > 1e-6 * max(1.0, abs($v))} { lappend bad "$k=$got (want $v)" }
    }
    check $name [expr {[llength $bad] == 0}] [join $bad ", "]
}
check hold_cases_read [expr {$n >= 7}] "only $n hold cases read"

set hold "cds_dark1_mv = 1.8\ncds_10k_mv = 351.03\ncds_notx_mv = 0.2\nhold_dark1_e = 38\nhold_5k_e = 17\nhold_10k_e = 16\nhold_dark2_e = 37\nhold_notx_e = 0.5\n"
check hold_missing_part [catch {column_ok::read_parts [string map {"hold_notx_e = 0.5\n" ""} $hold] $column_ok::hold_parts}] "a missing hold part was accepted"
check hold_garbled_part [catch {column_ok::read_parts [string map {"= 16\n" "= 1.6e\n"} $hold] $column_ok::hold_parts}] "a garbled hold part was accepted"
check hold_nan_part [catch {column_ok::read_parts [string map {"= 38\n" "= nan\n"} $hold] $column_ok::hold_parts}] "nan was accepted"
check hold_no_signal [catch {column_ok::hold_split [column_ok::read_parts [string map {"351.03" "1.7"} $hold] $column_ok::hold_parts]}] "a 10k row below the dark row was accepted"
check hold_none_delivered [catch {column_ok::hold_split [column_ok::read_parts [string map {"= 16\n" "= -10000\n"} $hold] $column_ok::hold_parts]}] "a 10k row that delivered nothing was accepted"

# A refill with its sign swapped, planted in a copy, must miss the base case.
set copy [file join $tmp column_ok_swapped.tcl]
file copy -force [file join $root benches column_ok.tcl] $copy
set planted [catch {exec patch -s $copy [file join $root tests faults hold_refill_sign.patch]} err]
check hold_sign_planted [expr {!$planted}] "the planted patch did not apply: $err"
if {!$planted} {
    set swapped [interp create]
    $swapped eval [list set argv0 ""]
    $swapped eval [list source $copy]
    set got [$swapped eval [list column_ok::hold_split [column_ok::read_parts [parts_text {cds_dark1_mv=1.8 cds_10k_mv=351.03 cds_notx_mv=0.2 hold_dark1_e=38 hold_5k_e=17 hold_10k_e=16 hold_dark2_e=37 hold_notx_e=0.5}] $column_ok::hold_parts]]]
    interp delete $swapped
    check hold_sign_caught [expr {abs([dict get $got tx_own_mv] - 0.27) > 1e-3 && abs([dict get $got refill_mv] - 1.33) > 1e-3}] "the swapped refill still gave the base answer: $got"
}

set fh [open [file join $tmp hold.log] w]; puts -nonewline $fh "$good[string map {"hold_dark2_e = 37\n" ""} $hold]"; close $fh
check hold_cli_fails_on_missing [catch {exec tclsh [file join $root benches column_ok.tcl] [file join $tmp hold.log]}] "the command line passed a log with no dark2 hold"
