#!/usr/bin/env tclsh
namespace eval column_ok {
    variable parts {cal_done_us trim_code c1_code c2_code f1_code cds_dark1_mv cds_5k_mv cds_10k_mv cds_dark2_mv max_vgs_v}
}

# PARTS
# ngspice prints a vector as "name = value", or with its plot: "tran1.name = value". A missing or
# non-numeric part is an error, never a pass.
proc column_ok::read_parts {text} {
    variable parts
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {$name ni $parts} continue
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "part $name is not a number: '$value'"
            }
            dict set found $name [expr {double($value)}]
        }
    }
    foreach name $parts {
        if {![dict exists $found $name]} { error "part $name is missing" }
    }
    return $found
}

# JUDGEMENT
# Every row carries its signal charge alone, so the dark level, the gain and the 10k/5k ratio are
# read from the CDS as it comes, with nothing subtracted. The lag is the last dark row against the
# first. The final trim is min(63, f1 + f2 + 2) half units, so a run saturated if a coarse or fine
# code is 0 or 31, or the sum clamped at 63.
proc column_ok::judge {p} {
    dict with p {}
    set trim [expr {round($trim_code)}]
    set f1 [expr {round($f1_code)}]
    set f2 [expr {$trim - $f1 - 2}]
    set saturated 0
    foreach code [list [expr {round($c1_code)}] [expr {round($c2_code)}] $f1 $f2] {
        if {$code <= 0 || $code >= 31} { set saturated 1 }
    }
    if {$trim >= 63} { set saturated 1 }
    if {$cds_5k_mv == 0} { error "CDS(5k) is zero: no signal" }
    set cg [expr {$cds_10k_mv / 10000.0 * 1e3}]
    set ratio [expr {$cds_10k_mv / $cds_5k_mv}]
    set dark $cds_dark1_mv
    set lag [expr {$cds_dark2_mv - $cds_dark1_mv}]
    set ok [expr {$cal_done_us <= 5 && !$saturated && abs($dark) <= 3 && $cg >= 15
                  && abs($ratio - 2) <= 0.04 && abs($lag) <= 1}]
    return [dict create f2_code $f2 saturated $saturated cg_uv_per_e $cg ratio $ratio \
                dark_mv $dark lag_mv $lag ok $ok]
}

if {[info script] eq $argv0} {
    if {[llength $argv] > 1} { puts stderr "usage: column_ok.tcl \[RUN_LOG\]"; exit 2 }
    if {[llength $argv] == 1} { set log [lindex $argv 0] } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else { puts stderr "column_ok: no run log given and SIGNOFF_DIR is not set"; exit 1 }
    if {[catch {
        set f [open $log]; set text [read $f]; close $f
        set out [column_ok::judge [column_ok::read_parts $text]]
    } err]} { puts stderr "column_ok: $err"; exit 1 }
    dict for {k v} $out { puts [format "%s = %.6g" $k $v] }
}
