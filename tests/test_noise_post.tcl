#!/usr/bin/env tclsh
# Tests of benches/noise_post.tcl's arithmetic, on made-up run folders in build/test_noise_post/.
# Run from the repository root: tclsh tests/test_noise_post.tcl
# Known white spectra and gains give hand-computed figures (a factor 2 in the CDS weight or in
# the two followers, or a gain taken at the wrong node, moves them); a missing file, a garbled
# value or spectrum, or no temperature must make the script exit non-zero.

set root [pwd]
set post [file join $root benches noise_post.tcl]
set base [file join $root build test_noise_post]
file delete -force $base
file mkdir $base

set q 1.602176634e-19
set k_b 1.380649e-23
set pi [expr {acos(-1.0)}]
set tau 550e-9

# Made-up deck values. Gains differ at col, hs and out so that a swap shows.
set vals [dict create uv_per_e_col 25.0 uv_per_e_hs 24.0 uv_per_e_out 20.0 c_t_ff 4.5 \
    a_sf 0.8 a_sh 0.96 a_psf 0.8333333333 i_sf_ua 14.6 gm_sf_us 80.0 c_gs_ff 1.8 c_gd_ff 0.48 \
    gm_load_us 111.0]
# white densities (V/sqrt(Hz)) and ranges of the four files
set spectra [dict create \
    noise_col_r.txt      {0.8e-9 1 1e9} \
    noise_col_s.txt      {1.2e-9 1 1e9} \
    noise_col_r_held.txt {0.5e-9 1 1e9} \
    noise_col_s_held.txt {0.7e-9 1 1e9} \
    noise_out.txt        {2.5e-9 1 1e8} \
    noise_out_held.txt   {2e-9   1 1e8} \
    iref_col.txt         {2e4    1 1e9}]

proc write_case {dir vals spectra} {
    file mkdir $dir
    set fh [open [file join $dir run.log] w]
    puts $fh "Circuit: made-up"
    dict for {n v} $vals { puts $fh "$n = $v" }
    close $fh
    dict for {f s} $spectra {
        lassign $s dens f1 f2
        set fh [open [file join $dir $f] w]
        set n [expr {int(round(20 * log10($f2 / $f1)))}]
        for {set i 0} {$i <= $n} {incr i} {
            puts $fh [format " %.10e  %.10e " [expr {$f1 * pow($f2 / $f1, double($i) / $n)}] $dens]
        }
        close $fh
    }
}

# Run the script; returns {rc output}
proc run_post {dir {temp 26.85}} {
    global post
    if {$temp eq ""} {
        catch {unset ::env(SIGNOFF_TEMP)}
    } else {
        set ::env(SIGNOFF_TEMP) $temp
    }
    set rc [catch {exec tclsh $post $dir 2>@1} out]
    return [list $rc $out]
}

proc figure {out name} {
    if {[regexp -line "^$name = (\\S+)\$" $out -> v]} { return $v }
    return ""
}

proc close_to {a b rel} { expr {[string is double -strict $a] && abs($a - $b) <= $rel * abs($b)} }

# Hand values. CDS weight on a white S over [f1, f2]:
#   S^2 [2 (f2 - f1) - (sin(2 pi tau f2) - sin(2 pi tau f1)) / (pi tau)]
proc cds_white {s f1 f2 tau} {
    set pi [expr {acos(-1.0)}]
    expr {$s * $s * (2.0 * ($f2 - $f1) - (sin(2 * $pi * $tau * $f2) - sin(2 * $pi * $tau * $f1)) / ($pi * $tau))}
}
set T [expr {26.85 + 273.15}]
# the two samples' spectra are averaged before the CDS weight
set pixel_e     [expr {sqrt(([cds_white 0.8e-9 1 1e9 $tau] + [cds_white 1.2e-9 1 1e9 $tau]) / 2) / 25e-6}]
set pixel_h_e   [expr {sqrt(([cds_white 0.5e-9 1 1e9 $tau] + [cds_white 0.7e-9 1 1e9 $tau]) / 2) / 25e-6}]
set iref_e      [expr {sqrt([cds_white 2e4 1 1e9 $tau]) * 1e-12 / 25e-6}]
set bias_e      [expr {sqrt($pixel_e**2 - $pixel_h_e**2)}]
set sh_ktc_e    [expr {sqrt(2 * $k_b * $T / 1e-12) / 24e-6}]
set followers_e [expr {sqrt(2 * 4e-18 * (1e8 - 1)) / 20e-6}]
set bias_out_e  [expr {sqrt(2 * (6.25e-18 - 4e-18) * (1e8 - 1)) / 20e-6}]
set read_e      [expr {sqrt($pixel_e**2 + $sh_ktc_e**2 + $followers_e**2)}]

# budget at the same inputs, C_fd = C_T - C_gd - (1 - A_sf) C_gs = 3.66 fF
source [file join $root model noise_budget.tcl]
set bp [dict merge [noise_budget::defaults] [dict create c_fd 3.66e-15 gm 80e-6 c_gs 1.8e-15 \
    c_gd 0.48e-15 a_sf 0.8 a_sh 0.96 a_psf 0.8333333333 i_col 14.6e-6 \
    gmid_load [expr {111.0 / 14.6}] temp_c 26.85 c_col 3.01e-12 c_sh 1e-12 tau $tau]]
if {[catch {dict get [noise_budget::budget $bp] e_total} budget_e]} { set budget_e "" }

# --- white spectra, known figures
set dir [file join $base white]
write_case $dir $vals $spectra
lassign [run_post $dir] rc out
if {$rc != 0} {
    puts "FAIL white_known: exit $rc: [string range $out 0 200]"
} else {
    set bad {}
    foreach {n v} [list read_e $read_e pixel_e $pixel_e sh_ktc_e $sh_ktc_e followers_e $followers_e \
                       bias_e $bias_e bias_out_e $bias_out_e iref_e_per_pa $iref_e] {
        set got [figure $out $n]
        if {![close_to $got $v 2e-3]} { lappend bad "$n $got, expected [format %.4g $v]" }
    }
    if {$bad eq ""} { puts "PASS white_known" } else { puts "FAIL white_known: [join $bad {; }]" }
    set got [figure $out budget_e]
    if {$budget_e ne "" && [close_to $got $budget_e 2e-3]} {
        puts "PASS budget_same_inputs"
    } else {
        puts "FAIL budget_same_inputs: printed '$got', model gives '$budget_e'"
    }
    if {[regexp -nocase {estimate} $out]} { puts "PASS says_estimate" } else { puts "FAIL says_estimate: no ESTIMATE line" }
}

# --- a cold corner (-40 C) must give figures too; kT scales sh_ktc_e by sqrt(233.15 / 300)
set dir [file join $base cold]
write_case $dir $vals $spectra
lassign [run_post $dir -40] rc out
set want [expr {sqrt(2 * $k_b * 233.15 / 1e-12) / 24e-6}]
if {$rc != 0} {
    puts "FAIL cold_corner: exit $rc: [string range $out 0 200]"
} elseif {![close_to [figure $out sh_ktc_e] $want 2e-3]} {
    puts "FAIL cold_corner: sh_ktc_e [figure $out sh_ktc_e], expected [format %.4g $want]"
} else {
    puts "PASS cold_corner"
}

# --- failures: each must exit non-zero
proc expect_fail {case dir {temp 26.85}} {
    lassign [run_post $dir $temp] rc out
    if {$rc != 0} { puts "PASS $case" } else { puts "FAIL $case: exited 0: [string range $out 0 120]" }
}
set dir [file join $base missing_file]
write_case $dir $vals $spectra
file delete [file join $dir noise_out_held.txt]
expect_fail missing_file $dir

set dir [file join $base missing_value]
write_case $dir [dict remove $vals uv_per_e_out] $spectra
expect_fail missing_value $dir

set dir [file join $base garbled_value]
write_case $dir [dict replace $vals uv_per_e_col abc] $spectra
expect_fail garbled_value $dir

set dir [file join $base nan_value]
write_case $dir [dict replace $vals c_t_ff nan] $spectra
expect_fail nan_value $dir

set dir [file join $base garbled_spectrum]
write_case $dir $vals $spectra
set fh [open [file join $dir noise_col_s.txt] a]; puts $fh "2e9 xyz"; close $fh
expect_fail garbled_spectrum $dir

set dir [file join $base no_temperature]
write_case $dir $vals $spectra
expect_fail no_temperature $dir ""
