#!/usr/bin/env tclsh
proc pass {c} { puts "PASS $c" }
proc fail {c why} { puts "FAIL $c: $why" }
source benches/crossings.tcl

# KNOWN OUTPUT
set fh [open tests/cases/crossings_output.txt]
set text [read $fh]
close $fh
lassign [crossings::parse $text] figures rows
if {[dict get $figures cg fs_hot_low uv_per_e] == 29.218
    && [dict get $figures settle fs_hot_low step_mv] == -512.5
    && [dict get $figures settle fs_hot_low fd_drift_mv_per_us] == -2e-05
    && [dict get $figures comparator fs_hot_low qq] eq "-5.884e-07..3.3"
    && [dict get $figures comparator fs_hot_low offset_diff_mv] == 0.01
    && [llength $rows] == 1} {
    pass parse_known_output
} else {
    fail parse_known_output "figures $figures, rows $rows"
}

# A BENCH THAT PRINTED NOTHING IS A FAILURE
lassign [crossings::table $figures {cg settle noise} {fs_hot_low}] table failed
if {$failed == 1 && [string match "*| fs_hot_low | noise | **failed*" $table]} {
    pass missing_bench_fails
} else {
    fail missing_bench_fails "failed $failed, table $table"
}
lassign [crossings::table $figures {cg} {fs_hot_low fs_hot_high}] table failed
if {$failed == 1} { pass missing_corner_fails } else { fail missing_corner_fails "failed $failed" }

# GARBLED FIGURES ARE REFUSED
foreach {name line} {
    text_value   "cg fs_hot_low: uv_per_e=high"
    no_equals    "cg fs_hot_low: uv_per_e 29.2"
    empty_value  "cg fs_hot_low: uv_per_e="
    bad_range    "cg fs_hot_low: uv_per_e=1..x"
    three_ends   "cg fs_hot_low: uv_per_e=1..2..3"
} {
    if {[catch {crossings::parse $line}]} { pass garbled_$name } else { fail garbled_$name "accepted: $line" }
}
