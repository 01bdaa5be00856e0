#!/usr/bin/env tclsh
# After O. Yadid-Pecht, B. Mansoorian, E. R. Fossum, B. Pain, "Optimization of noise and
# responsivity in CMOS active pixel sensors for detection of ultra low light levels", Proc. SPIE,
# 1997, section 2. Equation numbers in brackets are the paper's.
#
# Names against the paper: its C_fd is everything on fd but the follower's gate-source
# capacitance, here c_fd + c_gd (c_gd is the gate's part to AC ground); its C_g1 is c_gs; its C_o is
# c_col (line plus tracking hold). The paper's white terms take the channel noise as 4kT gm; gamma
# and gamma_p scale them (1 gives the paper's). Its flicker term uses ln(1 + pi w_eq tau / 2) for
# the CDS-weighted 1/f integral; the budget integrates that numerically (flicker_ln_ratio prints the
# two against each other) and gives the load its own flicker density where the paper's
# (1 + beta1^2) takes the load's equal to the follower's.

namespace eval noise_budget {
    variable q     1.602176634e-19
    variable k_b   1.380649e-23
    variable eps0  8.8541878128e-12
    variable pi    [expr {acos(-1.0)}]
}

# DEFAULTS
# Device fits from ngspice operating points of sg13_hv_nmos as a follower at 15 uA (PSP, tt):
# mu 258 cm^2/Vs within -9 to +7 %, C_gs within 0.85 to 1.07 of k_gs, gamma 0.75 to 0.90,
# K_F from the flicker density at 1 Hz. t_ox 7.4 nm (SG13G2 process specification, 7.3 to 7.5 nm).
proc noise_budget::defaults {} {
    return [dict create \
        c_fd      1.5e-15 \
        w         1.0e-6 \
        l         0.6e-6 \
        i_col     15e-6 \
        a_sf      0.84 \
        a_sh      1.0 \
        a_psf     0.95 \
        temp_c    27.0 \
        tox       7.4e-9 \
        eps_ox    3.9 \
        mu_eff    0.0258 \
        dw        0.06e-6 \
        dl        0.098e-6 \
        k_gs      0.95 \
        k_gb      0.058 \
        c_gso     0.41e-9 \
        c_gdo     0.38e-9 \
        gamma     0.82 \
        kf        1.05e-26 \
        kf_load   1.05e-26 \
        wl_load   160e-12 \
        gmid_load 6.0 \
        c_col     3.0e-12 \
        c_sh      1.0e-12 \
        i_psf     20e-6 \
        gmid_psf  10.0 \
        gmid_psrc 12.0 \
        gamma_p   0.82 \
        c_g2      0.12e-12 \
        c_next    1.0e-12 \
        tau       550e-9 \
        l_min     0.6e-6 \
        c_t_max   4.5e-15 \
        c_t_min   2.7e-15 \
    ]
}

# INPUT CHECKS
# sign 1: positive; 0: not negative; -1: either sign (a temperature in Celsius).
proc noise_budget::require {p names {sign 1}} {
    foreach n $names {
        if {![dict exists $p $n]} { error "noise_budget: missing input '$n'" }
        set v [dict get $p $n]
        if {![string is double -strict $v]} { error "noise_budget: input '$n' is not a number: '$v'" }
        if {$sign == 1 && $v <= 0} { error "noise_budget: input '$n' must be positive, got $v" }
        if {$sign == 0 && $v < 0} { error "noise_budget: input '$n' must not be negative, got $v" }
    }
}

proc noise_budget::require_caps {c_fd c_gd c_gs a_sf} {
    foreach {n v} [list c_fd $c_fd c_gd $c_gd c_gs $c_gs a_sf $a_sf] {
        if {![string is double -strict $v]} { error "noise_budget: $n is not a number: '$v'" }
        if {$v < 0} { error "noise_budget: $n must not be negative, got $v" }
    }
    if {$c_fd <= 0} { error "noise_budget: c_fd must be positive, got $c_fd" }
    if {$a_sf <= 0 || $a_sf > 1} { error "noise_budget: a_sf must lie in (0, 1], got $a_sf" }
}

# CAPACITANCES ON FD
# C_T = A C_eq1 = C_fd + (1 - A) C_g1, the capacitance that converts charge to voltage on fd [3]
proc noise_budget::c_total {c_fd c_gd c_gs a_sf} {
    require_caps $c_fd $c_gd $c_gs $a_sf
    return [expr {$c_fd + $c_gd + (1.0 - $a_sf) * $c_gs}]
}

# C_eq1 = (C_fd + (1 - A) C_g1) / A [3]
proc noise_budget::c_eq1 {c_fd c_gd c_gs a_sf} {
    return [expr {[c_total $c_fd $c_gd $c_gs $a_sf] / $a_sf}]
}

# alpha_M = A (C_fd + C_g) / (C_fd + (1 - A) C_g) [10]
proc noise_budget::alpha_m {c_fd c_gd c_gs a_sf} {
    set c_t [c_total $c_fd $c_gd $c_gs $a_sf]
    return [expr {$a_sf * ($c_fd + $c_gd + $c_gs) / $c_t}]
}

# FOLLOWER FROM ITS SIZE
proc noise_budget::device {p} {
    variable eps0; variable k_b; variable q
    require $p {w l i_col tox eps_ox mu_eff dw dl k_gs k_gb c_gso c_gdo}
    require $p {temp_c} -1
    if {[dict get $p temp_c] < -273.15} { error "noise_budget: temp_c below absolute zero" }
    dict with p {}
    set c_ox  [expr {$eps_ox * $eps0 / $tox}]
    set w_eff [expr {$w - $dw}]
    set l_eff [expr {$l - $dl}]
    if {$w_eff <= 0 || $l_eff <= 0} { error "noise_budget: device too small (w $w, l $l)" }
    set u_t   [expr {$k_b * ($temp_c + 273.15) / $q}]
    set ic    [expr {$i_col / (2.0 * $mu_eff * $c_ox * $w_eff / $l_eff * $u_t * $u_t)}]
    set gm    [expr {2.0 * $i_col / ($u_t * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
    set c_gs  [expr {$k_gs * 2.0 / 3.0 * $c_ox * $w_eff * $l_eff + $c_gso * $w}]
    set c_gd  [expr {$k_gb * $c_ox * $w_eff * $l_eff + $c_gdo * $w}]
    return [dict create c_ox $c_ox w_eff $w_eff l_eff $l_eff ic $ic gm $gm c_gs $c_gs c_gd $c_gd]
}

# CDS WEIGHTED FLICKER INTEGRAL
# Integral of (1/f) 4 sin^2(pi f tau) / (1 + (f/fc)^2) df on a log grid of 100 points a decade,
# each step closed-form with the density taken linear in f. The tails: below the grid the weight is
# (2 pi tau f)^2, beyond it the weight averages 2 and the density falls as fc^2 / f^3.
proc noise_budget::cds_flicker_integral {fc tau} {
    variable pi
    set w    [expr {2.0 * $pi * $tau}]
    set f_lo [expr {1e-4 / $tau}]
    set f_hi [expr {1e4 * max($fc, 1.0 / $tau)}]
    set n    [expr {int(ceil(100.0 * log10($f_hi / $f_lo)))}]
    set r    [expr {pow($f_hi / $f_lo, 1.0 / $n)}]
    set sum  [expr {pow($w * $f_lo, 2) / 2.0 + $fc * $fc / ($f_hi * $f_hi)}]
    set f1 $f_lo
    set p1 [expr {1.0 / ($f1 * (1.0 + pow($f1 / $fc, 2)))}]
    for {set i 1} {$i <= $n} {incr i} {
        set f2 [expr {$f_lo * pow($r, $i)}]
        set p2 [expr {1.0 / ($f2 * (1.0 + pow($f2 / $fc, 2)))}]
        set b  [expr {($p2 - $p1) / ($f2 - $f1)}]
        set a  [expr {$p1 - $b * $f1}]
        set F {}
        foreach f [list $f1 $f2] {
            if {$w * $f2 < 1e-2} {
                lappend F [expr {$w * $w * ($a * pow($f,3) / 3.0 + $b * pow($f,4) / 4.0)
                                 - pow($w,4) / 12.0 * ($a * pow($f,5) / 5.0 + $b * pow($f,6) / 6.0)}]
            } else {
                lappend F [expr {2.0 * ($a * $f + $b * $f * $f / 2.0)
                                 - 2.0 * (($a + $b * $f) * sin($w * $f) / $w + $b * cos($w * $f) / ($w * $w))}]
            }
        }
        set sum [expr {$sum + [lindex $F 1] - [lindex $F 0]}]
        set f1 $f2; set p1 $p2
    }
    return $sum
}

# BUDGET
# gm, c_gs and c_gd, where given, replace the size-based values (measured operating points).
# Returns each term in e- rms, the total, the gains and the intermediates.
proc noise_budget::budget {p} {
    variable q; variable k_b; variable pi
    require $p {c_fd w l i_col a_sf a_sh a_psf tox eps_ox gamma gmid_load c_col c_sh
                i_psf gmid_psf gmid_psrc gamma_p c_next tau wl_load}
    require $p {kf kf_load c_g2} 0
    require $p {temp_c} -1
    if {[dict get $p temp_c] < -273.15} { error "noise_budget: temp_c below absolute zero" }
    dict with p {}
    if {$a_sf > 1 || $a_psf > 1 || $a_sh > 1} { error "noise_budget: follower gains must not exceed 1" }
    set dev [device $p]
    foreach n {gm c_gs c_gd} {
        if {[dict exists $p $n]} { require $p [list $n] [expr {$n eq "gm"}]; dict set dev $n [dict get $p $n] }
    }
    set gm   [dict get $dev gm]
    set c_gs [dict get $dev c_gs]
    set c_gd [dict get $dev c_gd]
    set c_ox [dict get $dev c_ox]
    set wl   [expr {[dict get $dev w_eff] * [dict get $dev l_eff]}]
    set kt   [expr {$k_b * ($temp_c + 273.15)}]

    # charge-driven follower [3] [10]
    set c_t     [c_total $c_fd $c_gd $c_gs $a_sf]
    set c_eq    [expr {$c_t / $a_sf}]
    set alpha   [alpha_m $c_fd $c_gd $c_gs $a_sf]
    set c_fdp   [expr {$c_fd + $c_gd}]
    set c_s     [expr {$c_fdp * $c_gs / ($c_fdp + $c_gs)}]
    set c_o1    [expr {$c_col + $c_s}]
    set beta1   [expr {double($gmid_load) * $i_col / $gm}]
    set w_eq    [expr {$gm * $c_eq / ($c_col * ($c_gs + $c_fdp))}]
    set fc      [expr {$w_eq / (2.0 * $pi)}]

    # output of the first follower, both samples [4]
    set v_w2    [expr {2.0 * $kt * $gamma * (1.0 + $beta1) * $alpha / $c_o1}]
    set s_vi    [expr {$kf / ($c_ox * $c_ox * $wl) + $beta1 * $beta1 * $kf_load / ($c_ox * $c_ox * $wl_load)}]
    set cds     [cds_flicker_integral $fc $tau]
    set v_f2    [expr {$alpha * $alpha * $s_vi * $cds}]
    set ln_form [expr {2.0 * log(1.0 + $pi * $w_eq * $tau / 2.0)}]

    # sample capacitors [5], second followers [6]
    set v_sh2   [expr {2.0 * $kt / $c_sh}]
    set beta2   [expr {double($gmid_psrc) / $gmid_psf}]
    set c_l1    [expr {$c_next + $c_sh * $c_g2 / ($c_sh + $c_g2)}]
    set v_psf2  [expr {2.0 * $kt * $gamma_p * (1.0 + $beta2) / $c_l1}]

    # input referred [8]: g = q A_2 / C_eq1 at each point of entry
    set cg_col  [expr {$q / $c_eq}]
    set cg_hold [expr {$cg_col * $a_sh}]
    set cg_out  [expr {$cg_hold * $a_psf}]
    set e_white   [expr {sqrt($v_w2) / $cg_col}]
    set e_flicker [expr {sqrt($v_f2) / $cg_col}]
    set e_sh      [expr {sqrt($v_sh2) / $cg_hold}]
    set e_psf     [expr {sqrt($v_psf2) / $cg_out}]
    set e_total   [expr {sqrt($e_white**2 + $e_flicker**2 + $e_sh**2 + $e_psf**2)}]

    return [dict create \
        e_sf_white $e_white e_sf_flicker $e_flicker e_sh_ktc $e_sh e_psf_white $e_psf \
        e_total $e_total alpha_m $alpha c_t $c_t c_eq1 $c_eq c_gs $c_gs c_gd $c_gd gm $gm \
        beta1 $beta1 fc $fc flicker_ln_ratio [expr {$ln_form / $cds}] \
        cg_fd_uv [expr {$q / $c_t * 1e6}] cg_col_uv [expr {$cg_col * 1e6}] \
        cg_out_uv [expr {$cg_out * 1e6}]]
}

# SIZE SWEEP
# hv nmos at L >= l_min (its gate sees the full supply); a size fits where
# c_t_min <= C_T <= c_t_max. Returns {best rows}, best being the fitting size of least total.
proc noise_budget::sweep {p {ws {0.4e-6 0.5e-6 0.6e-6 0.7e-6 0.8e-6 1.0e-6 1.2e-6 1.5e-6 2.0e-6 3.0e-6}}
                          {ls {0.6e-6 0.7e-6 0.8e-6 1.0e-6 1.2e-6 1.5e-6 2.0e-6}}} {
    require $p {l_min c_t_max}
    require $p {c_t_min} 0
    set l_min   [dict get $p l_min]
    set c_t_max [dict get $p c_t_max]
    set c_t_min [dict get $p c_t_min]
    set rows {}
    set best {}
    foreach l $ls {
        if {$l < $l_min} continue
        foreach w $ws {
            set r [budget [dict merge $p [dict create w $w l $l]]]
            dict set r w $w; dict set r l $l
            dict set r fits [expr {[dict get $r c_t] <= $c_t_max && [dict get $r c_t] >= $c_t_min}]
            lappend rows $r
            if {[dict get $r fits] && ($best eq "" || [dict get $r e_total] < [dict get $best e_total])} {
                set best $r
            }
        }
    }
    return [list $best $rows]
}

proc noise_budget::format_row {r} {
    format "%5.2f %5.2f %6.2f %6.3f %5.3f %6.2f %6.2f %6.2f %6.2f %6.2f %6.2f %s" \
        [expr {[dict get $r w] * 1e6}] [expr {[dict get $r l] * 1e6}] \
        [expr {[dict get $r c_t] * 1e15}] [dict get $r alpha_m] [expr {[dict get $r gm] * 1e3}] \
        [dict get $r cg_col_uv] [dict get $r e_sf_white] [dict get $r e_sf_flicker] \
        [dict get $r e_sh_ktc] [dict get $r e_psf_white] [dict get $r e_total] \
        [expr {[dict get $r fits] ? "" : "C_T out of range"}]
}

# COMMAND LINE
# tclsh model/noise_budget.tcl budget|sweep ?-name value ...?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set mode [lindex $::argv 0]
    set opts [lrange $::argv 1 end]
    set p [noise_budget::defaults]
    if {[llength $opts] % 2} { puts stderr "noise_budget: options come as -name value pairs"; exit 1 }
    foreach {k v} $opts { dict set p [string trimleft $k -] $v }
    if {[catch {
        switch -- $mode {
            budget {
                set r [noise_budget::budget $p]
                dict for {k v} $r { puts [format "%-16s = %.4g" $k $v] }
            }
            sweep {
                lassign [noise_budget::sweep $p] best rows
                puts "  W_um  L_um C_T_fF alphaM  gm_mS CG_col  white  flick  S/H_kTC  psf  total   (e- rms, uV/e)"
                foreach r $rows { puts [noise_budget::format_row $r] }
                if {$best eq ""} { error "noise_budget: no size meets c_t_min <= C_T <= c_t_max" }
                puts "best: [noise_budget::format_row $best]"
            }
            default { error "usage: tclsh noise_budget.tcl budget|sweep ?-name value ...?" }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
