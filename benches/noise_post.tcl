#!/usr/bin/env tclsh
namespace eval noise_post {
    variable here [file dirname [file normalize [info script]]]
    variable q    1.602176634e-19
    variable k_b  1.380649e-23
    variable tau  550e-9
    variable c_sh 1.0e-12
    variable c_col 3.01e-12   ;# 2 pF line, 10 fF wire, the one 1 pF hold that tracks
    variable names {uv_per_e_col uv_per_e_hs uv_per_e_out c_t_ff a_sf a_sh a_psf
                    i_sf_ua gm_sf_us c_gs_ff c_gd_ff gm_load_us}
    variable files {noise_col_r.txt noise_col_r_held.txt noise_col_s.txt noise_col_s_held.txt
                    noise_out.txt noise_out_held.txt iref_col.txt}
}
source [file join $noise_post::here cds_noise.tcl]
source [file join $noise_post::here .. model noise_budget.tcl]

# The deck's values from run.log text: every name required, a finite number, never two
# different values under one name.
proc noise_post::read_values {text} {
    variable names
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {$name ni $names} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "noise_post: value $name is not a number: '$value'"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "noise_post: value $name printed twice, differently"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "noise_post: value $name is missing from run.log" }
    }
    foreach name {uv_per_e_col uv_per_e_hs uv_per_e_out c_t_ff a_sf a_sh a_psf i_sf_ua gm_sf_us
                  gm_load_us} {
        if {[dict get $found $name] <= 0} { error "noise_post: value $name must be positive" }
    }
    return $found
}

# Unweighted integral of S^2 over the file's range: power law between points (exact for white,
# 1/f and 1/f^2 parts), linear where a density is zero.
proc noise_post::plain_power {freqs dens} {
    set sum 0.0
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set fa [lindex $freqs $i]; set fb [lindex $freqs [expr {$i + 1}]]
        set pa [expr {pow([lindex $dens $i], 2)}]
        set pb [expr {pow([lindex $dens [expr {$i + 1}]], 2)}]
        if {$fa > 0 && $pa > 0 && $pb > 0} {
            set k [expr {log($pb / $pa) / log($fb / $fa)}]
            if {abs($k + 1.0) < 1e-9} {
                set sum [expr {$sum + $pa * $fa * log($fb / $fa)}]
            } else {
                set sum [expr {$sum + $pa * $fa / ($k + 1.0) * (pow($fb / $fa, $k + 1.0) - 1.0)}]
            }
        } else {
            set sum [expr {$sum + 0.5 * ($pa + $pb) * ($fb - $fa)}]
        }
    }
    return $sum
}

# All figures from a run folder at temperature temp_c. Returns a dict.
proc noise_post::evaluate {dir temp_c} {
    variable q; variable k_b; variable tau; variable c_sh; variable c_col; variable files
    if {![string is double -strict $temp_c] || $temp_c < -273.15} {
        error "noise_post: bad temperature '$temp_c'"
    }
    set log [file join $dir run.log]
    if {![file exists $log]} { error "noise_post: no run.log in $dir" }
    set fh [open $log r]; set text [read $fh]; close $fh
    set v [read_values $text]
    foreach f $files {
        if {![file exists [file join $dir $f]]} { error "noise_post: no $f in $dir" }
    }
    set cg_col [expr {[dict get $v uv_per_e_col] * 1e-6}]
    set cg_hs  [expr {[dict get $v uv_per_e_hs] * 1e-6}]
    set cg_out [expr {[dict get $v uv_per_e_out] * 1e-6}]
    set kt     [expr {$k_b * ($temp_c + 273.15)}]

    # PIXEL CHAIN
    # Each sample sees one hold on col. The CDS weight goes on the mean of the two samples' spectra,
    # which is exact when they are equal, as the two holds are.
    set v_pix  [expr {sqrt(([cds_noise::rms [file join $dir noise_col_r.txt] $tau]**2
                            + [cds_noise::rms [file join $dir noise_col_s.txt] $tau]**2) / 2.0)}]
    set v_pixh [expr {sqrt(([cds_noise::rms [file join $dir noise_col_r_held.txt] $tau]**2
                            + [cds_noise::rms [file join $dir noise_col_s_held.txt] $tau]**2) / 2.0)}]
    set pixel_e      [expr {$v_pix / $cg_col}]
    set pixel_held_e [expr {$v_pixh / $cg_col}]
    set bias_e       [expr {sqrt(max(0.0, $pixel_e**2 - $pixel_held_e**2))}]
    # two sample capacitors (nominal 1 pF)
    set sh_ktc_e [expr {sqrt(2.0 * $kt / $c_sh) / $cg_hs}]
    # column followers: own noise (bias lines held), two of them, unweighted
    lassign [cds_noise::read_wrdata [file join $dir noise_out_held.txt]] fr dn
    set p_own [plain_power $fr $dn]
    lassign [cds_noise::read_wrdata [file join $dir noise_out.txt]] fr dn
    set p_free [plain_power $fr $dn]
    set followers_e [expr {sqrt(2.0 * $p_own) / $cg_out}]
    set bias_out_e  [expr {sqrt(2.0 * max(0.0, $p_free - $p_own)) / $cg_out}]
    set read_e [expr {sqrt($pixel_e**2 + $sh_ktc_e**2 + $followers_e**2)}]

    # REFERENCE
    # The file holds col per ampere on the reference: a white 1 pA/sqrt(Hz) on it, CDS-weighted.
    set iref_e_per_pa [expr {[cds_noise::rms [file join $dir iref_col.txt] $tau] * 1e-12 / $cg_col}]

    # BUDGET
    # The model at the same corner, fed with the pixel's and the load's measured figures. The column
    # followers lie inside the drawn core, whose extracted devices carry no names to probe, so the
    # budget takes their design values (20 uA, gm/Id 10 and 12).
    set c_t  [expr {[dict get $v c_t_ff] * 1e-15}]
    set c_gs [expr {[dict get $v c_gs_ff] * 1e-15}]
    set c_gd [expr {[dict get $v c_gd_ff] * 1e-15}]
    set a_sf [dict get $v a_sf]
    set c_fd [expr {$c_t - $c_gd - (1.0 - $a_sf) * $c_gs}]
    if {$c_fd <= 0} { error "noise_post: C_fd from C_T, C_gs, C_gd is not positive ($c_fd)" }
    set i_col [expr {[dict get $v i_sf_ua] * 1e-6}]
    set p [dict merge [noise_budget::defaults] [dict create \
        c_fd $c_fd gm [expr {[dict get $v gm_sf_us] * 1e-6}] c_gs $c_gs c_gd $c_gd \
        a_sf $a_sf a_sh [expr {min(1.0, [dict get $v a_sh])}] a_psf [dict get $v a_psf] \
        i_col $i_col gmid_load [expr {[dict get $v gm_load_us] * 1e-6 / $i_col}] \
        temp_c $temp_c c_col $c_col c_sh $c_sh tau $tau]]
    set b [noise_budget::budget $p]

    return [dict create read_e $read_e pixel_e $pixel_e sh_ktc_e $sh_ktc_e followers_e $followers_e \
                bias_e $bias_e bias_out_e $bias_out_e budget_e [dict get $b e_total] \
                pixel_held_e $pixel_held_e c_fd_ff [expr {$c_fd * 1e15}] iref_e_per_pa $iref_e_per_pa]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} { puts stderr "usage: noise_post.tcl [DIR]"; exit 2 }
    if {[llength $::argv] == 1} {
        set dir [lindex $::argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        puts stderr "noise_post: no DIR and no SIGNOFF_DIR"; exit 1
    }
    if {![info exists env(SIGNOFF_TEMP)]} { puts stderr "noise_post: SIGNOFF_TEMP is not set"; exit 1 }
    if {[catch {noise_post::evaluate $dir $env(SIGNOFF_TEMP)} r]} {
        puts stderr $r
        exit 1
    }
    puts "noise_post: read_e is an ESTIMATE: ngspice has no periodic noise analysis; the CDS weight\
          4 sin^2(pi f tau), tau 550 ns, is applied to a tracking-state .noise"
    foreach n {read_e pixel_e sh_ktc_e followers_e bias_e bias_out_e budget_e pixel_held_e c_fd_ff iref_e_per_pa} {
        puts [format "%s = %.4g" $n [dict get $r $n]]
    }
    exit 0
}
