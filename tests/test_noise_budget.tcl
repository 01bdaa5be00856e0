#!/usr/bin/env tclsh

proc pass {c} { puts "PASS $c" }
proc fail {c why} { puts "FAIL $c: $why" }
proc close_to {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

if {[catch {source model/noise_budget.tcl} msg]} {
    fail load "cannot source model/noise_budget.tcl: $msg"
    exit 0
}

# ALPHA_M CASES
if {[catch {open tests/cases/alpha_m_cases.txt r} fh]} {
    fail alpha_m_cases "cannot open tests/cases/alpha_m_cases.txt"
} else {
    set n 0
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line name cfd cgd cgs a want_alpha want_ct
        incr n
        set c "alpha_m_$name"
        if {[catch {
            set got [noise_budget::alpha_m [expr {$cfd * 1e-15}] [expr {$cgd * 1e-15}] [expr {$cgs * 1e-15}] $a]
            set ct  [expr {[noise_budget::c_total [expr {$cfd * 1e-15}] [expr {$cgd * 1e-15}] [expr {$cgs * 1e-15}] $a] * 1e15}]
        } msg]} {
            fail $c "error: $msg"
        } elseif {![close_to $got $want_alpha 2e-6]} {
            fail $c "alpha_M $got, hand value $want_alpha"
        } elseif {![close_to $ct $want_ct 1e-9]} {
            fail $c "C_T $ct fF, hand value $want_ct fF"
        } else {
            pass $c
        }
    }
    close $fh
    if {$n < 9} { fail alpha_m_case_count "only $n cases read, 9 expected" } else { pass alpha_m_case_count }
}

# One total against a hand sum, equations (3) to (8) of the paper (flicker off, device values given):
#   T = 300 K: kT = 1.380649e-23 * 300 = 4.141947e-21 J
#   C_fd = 3 fF, C_g = 1 fF, A 0.85: C_eq1 = 3.15 / 0.85 = 3.705882 fF, alpha_M = 1.079365
#   C_s = 3 * 1 / 4 = 0.75 fF, C_o' = 3 pF + 0.75 fF = 3.00075 pF
#   g = q / C_eq1 = 43.2333 uV/e-
#   beta1 = 100 uS / 100 uS = 1, gamma 0.82:
#     v^2 = 2 kT gamma (1 + beta1) alpha_M / C_o' = 4.886714e-9 V^2 -> 69.905 uV -> 1.616924 e-
#   S/H: 2 kT / 1 pF = 8.283894e-9 V^2 -> 91.016 uV -> 2.105225 e-
#   second followers: beta2 = 240 / 200 = 1.2, C_L' = 1 pF + (1 * 0.125 / 1.125) pF = 1.111111 pF
#     v^2 = 2 kT 0.82 (1 + 1.2) / C_L' = 1.344973e-8 V^2 -> 115.973 uV / (43.2333 * 0.95 uV) = 2.823673 e-
#   total = sqrt(1.616924^2 + 2.105225^2 + 2.823673^2) = 3.875506 e-
# A slip of alpha_M back to the first cut's definition (1.269841 here) moves the white term to
# 1.753 e-, and dropping C_s' moves the follower term to 2.977 e-: both outside 1e-5.
set p [dict merge [noise_budget::defaults] [dict create \
    temp_c 26.85 c_fd 3e-15 gm 100e-6 c_gs 1e-15 c_gd 0 a_sf 0.85 a_sh 1.0 a_psf 0.95 \
    kf 0 kf_load 0 gamma 0.82 gmid_load 6.666666666666667 i_col 15e-6 c_col 3e-12 c_sh 1e-12 \
    i_psf 20e-6 gmid_psf 10 gmid_psrc 12 gamma_p 0.82 c_g2 0.125e-12 c_next 1e-12 tau 550e-9]]
if {[catch {noise_budget::budget $p} r]} {
    fail total_hand_sum "error: $r"
} else {
    set ok 1
    foreach {k want} {e_sf_white 1.616924 e_sh_ktc 2.105225 e_psf_white 2.823673 e_total 3.875506 alpha_m 1.079365} {
        if {![close_to [dict get $r $k] $want 1e-5]} {
            fail total_hand_sum "$k = [dict get $r $k], hand value $want"
            set ok 0
            break
        }
    }
    if {$ok} { pass total_hand_sum }
}

# HAND-WORKED FLICKER AND BETA1 CASES
# Flicker case (flicker alone is compared):
#   C_fd = 1 fF, C_g = 2 fF, A 0.85: C_T = 1.3 fF, C_eq1 = 1.529412 fF, alpha_M = 2.55 / 1.3 =
#     1.961538, alpha_M^2 = 3.847633, g = q / C_eq1 = 104.7577 uV/e-
#   beta1 = 10 S/A x 20 uA / 100 uS = 2
#   w_eq = gm C_eq1 / (C_o (C_g + C_fd)) = 100 uS x 1.529412 fF / (0.1 pF x 3 fF) = 5.098039e8 rad/s,
#     w_eq tau = 5098.039 at tau = 10 us
#   with w_eq tau this large the CDS integral of 1/f under a single pole is 2 (ln(w_eq tau) + Euler's
#     gamma) to 1e-7: 2 (8.536611 + 0.577216) = 18.227654
#   C_ox = 3.9 eps0 / 7.4 nm = 4.666396e-3 F/m^2, W L = 1.0 x 0.6 um^2 after dw and dl
#   S_vi = K_F / (C_ox^2 W L) (1 + beta1^2 x 0.6 / 2.4) = 7.653948e-10 x 2 = 1.530790e-9 V^2
#   v^2 = alpha_M^2 S_vi x 18.227654 = 1.073594e-7 V^2 -> 327.657 uV -> 3.127764 e-
# Beta1 case (the total_hand_sum case with 25 uA through the load, white alone is compared):
#   beta1 = 10 S/A x 25 uA / 100 uS = 2.5, v^2 = 2 kT 0.82 (1 + 2.5) 1.079365 / 3.00075 pF =
#     8.551750e-9 V^2 -> 92.4757 uV / 43.2333 uV = 2.138990 e-
# The numerical integral runs about 1e-4 high, so the flicker term is held to 2e-4. The slips
# land far outside: alpha_M for alpha_M^2 gives 2.233 e-, a doubled corner 3.245 e-, and beta1
# inverted 2.280 e- (flicker) and 1.353 e- (white).
set hand_cases {
    flicker {temp_c 26.85 c_fd 1e-15 gm 100e-6 c_gs 2e-15 c_gd 0 a_sf 0.85 w 1.06e-6 dw 0.06e-6
        l 0.698e-6 dl 0.098e-6 tox 7.4e-9 eps_ox 3.9 kf 1e-26 kf_load 1e-26 wl_load 2.4e-12
        gmid_load 10 i_col 20e-6 c_col 0.1e-12 tau 10e-6}
    beta1 {temp_c 26.85 c_fd 3e-15 gm 100e-6 c_gs 1e-15 c_gd 0 a_sf 0.85 a_sh 1.0 a_psf 0.95
        kf 0 kf_load 0 gamma 0.82 gmid_load 10 i_col 25e-6 c_col 3e-12 c_sh 1e-12
        i_psf 20e-6 gmid_psf 10 gmid_psrc 12 gamma_p 0.82 c_g2 0.125e-12 c_next 1e-12 tau 550e-9}
}
set hand_answers {
    flicker {e_sf_flicker {3.127764 2e-4} beta1 {2.0 1e-12} alpha_m {1.961538 1e-6}}
    beta1   {e_sf_white {2.138990 1e-5} beta1 {2.5 1e-12}}
}

# The cases run in an interpreter of their own on the budget file given, so that a patched copy
# can be judged by the same lines. Returns the misses, one a line.
proc hand_misses {budget_file} {
    global hand_cases hand_answers
    set child [interp create]
    set misses {}
    if {[catch {$child eval [list source $budget_file]} message]} {
        interp delete $child
        return [list "cannot source $budget_file: $message"]
    }
    dict for {name inputs} $hand_cases {
        if {[catch {$child eval [list noise_budget::budget [dict merge [$child eval noise_budget::defaults] $inputs]]} r]} {
            lappend misses "$name: $r"
            continue
        }
        dict for {key answer} [dict get $hand_answers $name] {
            lassign $answer want tolerance
            if {![close_to [dict get $r $key] $want $tolerance]} {
                lappend misses "$name: $key = [dict get $r $key], hand value $want"
            }
        }
    }
    interp delete $child
    return $misses
}

set misses [hand_misses model/noise_budget.tcl]
if {[llength $misses]} { fail hand_flicker_and_beta1 [join $misses "; "] } else { pass hand_flicker_and_beta1 }

# PLANTED SLIPS
# Each patch is applied to a copy of the budget, and the hand cases must miss on it.
set slip_dir build/test_noise_budget
foreach patch {budget_alpha_not_squared budget_corner_doubled budget_beta1_inverted} {
    set copy $slip_dir/$patch
    file delete -force $copy
    file mkdir $copy/model
    file copy model/noise_budget.tcl $copy/model/noise_budget.tcl
    if {[catch {exec patch -s -p1 -d $copy -i [file normalize tests/faults/$patch.patch]} message]} {
        fail slip_$patch "the patch did not apply: $message"
        continue
    }
    set misses [hand_misses $copy/model/noise_budget.tcl]
    if {[llength $misses] == 0} {
        fail slip_$patch "the hand cases passed on the slipped budget"
    } elseif {[string match "cannot source*" [lindex $misses 0]]} {
        fail slip_$patch [lindex $misses 0]
    } else {
        pass slip_$patch
    }
}

# The numerical CDS flicker integral against the closed form 2 ln(1 + pi w_eq tau / 2) that the
# paper's equation (8) uses: the same to within 25 % for w_eq tau of 10 to 1000.
if {[catch {noise_budget::budget [noise_budget::defaults]} r]} {
    fail flicker_against_ln_form "error: $r"
} elseif {abs([dict get $r flicker_ln_ratio] - 1.0) > 0.25} {
    fail flicker_against_ln_form "ratio [dict get $r flicker_ln_ratio]"
} else {
    pass flicker_against_ln_form
}

# The flicker term is there when kf > 0 and the total is the root-sum-square.
if {[catch {noise_budget::budget [noise_budget::defaults]} r]} {
    fail total_is_rss "error: $r"
} else {
    set rss [expr {sqrt([dict get $r e_sf_white]**2 + [dict get $r e_sf_flicker]**2
                        + [dict get $r e_sh_ktc]**2 + [dict get $r e_psf_white]**2)}]
    if {[dict get $r e_sf_flicker] <= 0} {
        fail total_is_rss "flicker term [dict get $r e_sf_flicker] not positive"
    } elseif {![close_to [dict get $r e_total] $rss 1e-12]} {
        fail total_is_rss "total [dict get $r e_total] != rss $rss"
    } else {
        pass total_is_rss
    }
}

# REFUSED INPUTS
proc must_fail {c script} {
    if {[catch {uplevel #0 $script} msg]} { pass $c } else { fail $c "accepted, returned $msg" }
}
set d [noise_budget::defaults]
must_fail missing_c_fd        {noise_budget::budget [dict remove $d c_fd]}
must_fail missing_tau         {noise_budget::budget [dict remove $d tau]}
must_fail garbled_c_fd_text   {noise_budget::budget [dict replace $d c_fd 3fF]}
must_fail garbled_w_text      {noise_budget::budget [dict replace $d w abc]}
must_fail negative_c_fd       {noise_budget::budget [dict replace $d c_fd -3e-15]}
must_fail negative_c_col      {noise_budget::budget [dict replace $d c_col -3e-12]}
must_fail alpha_m_negative_cgs {noise_budget::alpha_m 3e-15 0 -1e-15 0.85}
must_fail alpha_m_text        {noise_budget::alpha_m 3e-15 0 x 0.85}
must_fail gain_above_one      {noise_budget::budget [dict replace $d a_sf 1.2]}
exit 0
