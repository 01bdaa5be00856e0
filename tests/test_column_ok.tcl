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
