#!/usr/bin/env tclsh
namespace eval cal_record {
    variable figures {residual_mv pretrim_mv ped_mv c1 c2 f1 f2 trim cmp_offset_lsb held_step_mv droop_mv}
    variable bar_mv 1.0
}

# ONE SAMPLE
# The figures of one cal run, from its run.log. A sample that printed no residual (cal_done late,
# or the run stopped) is returned with its reason, so the record lists it as failed.
proc cal_record::read_sample {text} {
    variable figures
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $figures} continue
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$name is not a number: '$value'"
            }
            dict set found $name [expr {double($value)}]
        }
    }
    set missing {}
    foreach name $figures {
        if {![dict exists $found $name]} { lappend missing $name }
    }
    if {[llength $missing] > 0} {
        return [dict create failed "no [join $missing {, }] printed"]
    }
    return $found
}

# SUMMARY
proc cal_record::summary {samples} {
    variable bar_mv
    set values {}
    set failed 0
    dict for {k s} $samples {
        if {[dict exists $s failed]} { incr failed; continue }
        lappend values [dict get $s residual_mv]
    }
    set n [llength $values]
    if {$n < 2} { error "fewer than two samples with a residual" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values { set squares [expr {$squares + ($v - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($n - 1))}]
    set sorted [lsort -real $values]
    set median [expr {$n % 2 ? [lindex $sorted [expr {$n / 2}]]
                      : ([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
    set over 0
    foreach v $values { if {$v > $bar_mv} { incr over } }
    return [dict create count $n failed $failed max [lindex $sorted end] mean $mean sigma $sigma \
                median $median mean_3sigma [expr {$mean + 3 * $sigma}] over_bar $over]
}

# RUN FOLDER
# Every CORNER_sample_N folder of a signoff cal run, in sample order.
proc cal_record::read_folder {dir corner} {
    set samples [dict create]
    foreach d [glob -nocomplain -directory $dir -type d ${corner}_sample_*] {
        if {![regexp {_sample_(\d+)$} $d -> k]} continue
        set log [file join $d run.log]
        if {![file exists $log]} {
            dict set samples $k [dict create failed "no run.log"]
            continue
        }
        set f [open $log]; set text [read $f]; close $f
        dict set samples $k [read_sample $text]
    }
    if {[dict size $samples] == 0} { error "no ${corner}_sample_* folders in $dir" }
    return [dict create {*}[lsort -stride 2 -integer [dict get $samples]]]
}

# RECORD
proc cal_record::write {samples corner title_run} {
    variable bar_mv
    set s [summary $samples]
    set out "# Residual offset over [dict size $samples] mismatch samples at $corner\n\n"
    append out "The cal bench on transistors ($title_run), run by `make residual-long`.\n"
    append out "The residual is read in a row's order after cal_done. Samples are the fixed seeds\n"
    append out "1 to [dict size $samples] of `signoff sim --samples`, so the first 20 are CI's.\n\n"
    append out "| figure | value |\n|---|---|\n"
    append out [format "| samples with a residual | %d |\n" [dict get $s count]]
    append out [format "| samples that failed | %d |\n" [dict get $s failed]]
    append out [format "| largest residual, mV | %.3f |\n" [dict get $s max]]
    append out [format "| median, mV | %.3f |\n" [dict get $s median]]
    append out [format "| mean, mV | %.3f |\n" [dict get $s mean]]
    append out [format "| sigma, mV | %.3f |\n" [dict get $s sigma]]
    append out [format "| mean + 3 sigma, mV | %.3f |\n" [dict get $s mean_3sigma]]
    append out [format "| samples over %.2f mV | %d |\n\n" $bar_mv [dict get $s over_bar]]
    append out "| sample | residual mV | before trim mV | pedestal mV | c1 | c2 | f1 | f2 | trim | held step mV | droop mV |\n"
    append out "|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {k x} $samples {
        if {[dict exists $x failed]} {
            append out "| $k | failed: [dict get $x failed] | | | | | | | | | |\n"
            continue
        }
        dict with x {
            append out [format "| %d | %.3f | %.3f | %.3f | %d | %d | %d | %d | %d | %.3f | %.4f |\n" \
                $k $residual_mv $pretrim_mv $ped_mv [expr {round($c1)}] [expr {round($c2)}] \
                [expr {round($f1)}] [expr {round($f2)}] [expr {round($trim)}] $held_step_mv $droop_mv]
        }
    }
    return $out
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: cal_record.tcl RUN_DIR CORNER OUT_MD TITLE_RUN"
        exit 2
    }
    lassign $argv dir corner md title_run
    if {[catch {
        set samples [cal_record::read_folder $dir $corner]
        set text [cal_record::write $samples $corner $title_run]
    } err]} { puts stderr "cal_record: $err"; exit 1 }
    set f [open $md w]; puts -nonewline $f $text; close $f
    set s [cal_record::summary $samples]
    puts [format "cal_record: %d samples, %d failed, largest %.3f mV" \
        [dict get $s count] [dict get $s failed] [dict get $s max]]
    if {[dict get $s failed] > 0} { exit 1 }
}
