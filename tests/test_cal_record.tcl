#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches cal_record.tcl]
proc check {name cond msg} { puts [expr {$cond ? "PASS $name" : "FAIL $name: $msg"}] }
proc near {a b} { expr {abs($a - $b) <= 1e-6 * max(1.0, abs($b))} }
set cases [file join $root tests cases cal_record]

# KNOWN ANSWER
# residuals 0.2, 0.6, 0.4 and 1.2 mV (samples 1, 2, 3, 10): mean 0.6, median 0.5, largest 1.2,
# sigma sqrt(0.56 / 3) = 0.432049, one over 1.0 mV
set samples [cal_record::read_folder [file join $cases good] cross_cold]
set s [cal_record::summary $samples]
check known_mean [near [dict get $s mean] 0.6] "mean [dict get $s mean]"
check known_median [near [dict get $s median] 0.5] "median [dict get $s median]"
check known_max [near [dict get $s max] 1.2] "max [dict get $s max]"
check known_sigma [near [dict get $s sigma] 0.432049] "sigma [dict get $s sigma]"
check known_over [expr {[dict get $s over_bar] == 1 && [dict get $s failed] == 0}] "over [dict get $s over_bar]"
check sample_order [expr {[dict keys $samples] eq {1 2 3 10}}] "order [dict keys $samples]"

# BOTH ORDERS
set reversed [dict create]
foreach k [lreverse [dict keys $samples]] { dict set reversed $k [dict get $samples $k] }
set r [cal_record::summary $reversed]
check max_either_order [expr {[near [dict get $r max] 1.2] && [near [dict get $r median] 0.5]}] "reversed: $r"

# A SAMPLE WITHOUT A RESIDUAL
set late [cal_record::read_folder [file join $cases late] cross_cold]
set l [cal_record::summary $late]
check late_counted [expr {[dict get $l failed] == 1 && [dict get $l count] == 3}] "late: $l"
check late_listed [string match "*| 2 | failed: no residual_mv printed*" [cal_record::write $late cross_cold test]] "not listed"
set out [file join $root build test_cal_record.md]
file mkdir [file dirname $out]
check late_exit [catch {exec tclsh [file join $root benches cal_record.tcl] [file join $cases late] cross_cold $out test}] "a failed sample exited 0"
check late_written [file exists $out] "no record written"

# GARBLED AND MISSING
check garbled [catch {cal_record::read_sample "residual_mv = abc\n"}] "a non-number was read"
check nan [catch {cal_record::read_sample "residual_mv = nan\n"}] "nan was read"
check no_folders [catch {cal_record::read_folder [file join $cases good] slow_hot}] "an empty corner was read"
check too_few [catch {cal_record::summary [dict create 1 [dict create residual_mv 0.3]]}] "one sample gave a sigma"
