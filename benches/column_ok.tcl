#!/usr/bin/env tclsh
namespace eval column_ok {
    variable parts {cal_done_us trim_code c1_code c2_code f1_code cds_dark1_mv cds_5k_mv cds_10k_mv cds_dark2_mv max_vgs_v}
    variable hold_parts {cds_dark1_mv cds_10k_mv cds_notx_mv hold_dark1_e hold_5k_e hold_10k_e hold_dark2_e hold_notx_e}
    variable lit_e 10000.0      ;# signal electrons of the 10k row
}

# PARTS
# ngspice prints a vector as "name = value", or with its plot: "tran1.name = value". A missing or
# non-numeric part is an error, never a pass.
proc column_ok::read_parts {text {names ""}} {
    if {$names eq ""} { set names $column_ok::parts }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {$name ni $names} continue
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "part $name is not a number: '$value'"
            }
            dict set found $name [expr {double($value)}]
        }
    }
    foreach name $names {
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

# PHOTOGATE HOLD
# Over a whole row charge leaves pg only through the transfer gate, so what the hold puts back in
# a dark row has reached fd: that row's refill. fd's gain is taken from the dark row to the 10k row
# on the charge each delivered (signal plus refill), and the pulsed dark row less the notx row is
# the refill plus the transfer gate's own injection. A worst is the larger magnitude, with its sign.
proc column_ok::larger {a b} { expr {abs($b) > abs($a) ? $b : $a} }

proc column_ok::hold_split {p} {
    variable lit_e
    dict with p {}
    set delivered [expr {$lit_e + $hold_10k_e - $hold_dark1_e}]
    if {$delivered <= 0} { error "the 10k row delivered no more charge than the dark row" }
    set cg [expr {($cds_10k_mv - $cds_dark1_mv) / $delivered * 1e3}]
    if {$cg <= 0} { error "CDS(10k) is not above CDS(dark): no signal" }
    set refill [expr {$hold_dark1_e * $cg * 1e-3}]
    set own [expr {$cds_dark1_mv - $cds_notx_mv - $refill}]
    set dark [larger $hold_dark1_e $hold_dark2_e]
    set lit [larger $hold_5k_e $hold_10k_e]
    set most 0.0
    foreach q [list $hold_dark1_e $hold_5k_e $hold_10k_e $hold_dark2_e $hold_notx_e] {
        set most [expr {max($most, abs($q))}]
    }
    return [dict create hold_dark_e $dark hold_lit_e $lit hold_max_e $most \
                hold_signal_e [expr {$hold_dark1_e - $hold_10k_e}] hold_cg_uv_per_e $cg \
                refill_mv $refill tx_own_mv $own]
}

if {[info script] eq $argv0} {
    if {[llength $argv] > 1} { puts stderr "usage: column_ok.tcl \[RUN_LOG\]"; exit 2 }
    if {[llength $argv] == 1} { set log [lindex $argv 0] } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else { puts stderr "column_ok: no run log given and SIGNOFF_DIR is not set"; exit 1 }
    if {[catch {
        set f [open $log]; set text [read $f]; close $f
        set out [column_ok::judge [column_ok::read_parts $text]]
        set out [dict merge $out [column_ok::hold_split [column_ok::read_parts $text $column_ok::hold_parts]]]
    } err]} { puts stderr "column_ok: $err"; exit 1 }
    dict for {k v} $out { puts [format "%s = %.6g" $k $v] }
}
