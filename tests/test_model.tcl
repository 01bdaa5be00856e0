#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model.tcl]
proc check {name cond msg} { puts [expr {$cond ? "PASS $name" : "FAIL $name: $msg"}] }
proc near {got want tolerance} { expr {abs($got - $want) <= $tolerance * abs($want)} }
proc values_text {pairs} { set t ""; dict for {k v} $pairs { append t "$k = $v\n" }; return $t }

# NGSPICE OUTPUT
set text "Circuit: model pixel\nfd_inj_pre          =  3.117229e+00\ntran1.fd_inj_post = 3.0318400000e+00\nNote: done\n"
check read_plain_and_prefixed [expr {![catch {model::read_values $text {fd_inj_pre fd_inj_post}} got]
    && [dict get $got fd_inj_pre] == 3.117229 && [dict get $got fd_inj_post] == 3.03184}] "read: $got"
check read_last_printing [expr {![catch {model::read_values "x = 1\nx = 2\n" {x}} got] && [dict get $got x] == 2}] "read: $got"
check missing_value [catch {model::read_values $text {fd_inj_pre col_inj_pre}}] "a missing value was accepted"
check garbled_value [catch {model::read_values "fd_inj_pre = 3.1e+0x\n" {fd_inj_pre}}] "a garbled value was accepted"
check nan_value [catch {model::read_values "fd_inj_pre = nan\n" {fd_inj_pre}}] "nan was accepted"
check empty_log [catch {model::read_values "" {cg_uv_per_e}}] "an empty log was accepted"

check clean_log [expr {[llength [model::log_errors "Note: Dynamic gmin stepping completed\nx = 1\nerror_mv = 2\n"]] == 0}] "a clean log was voided"
check error_line [expr {[llength [model::log_errors "Error: measure  tx  when(WHEN) : out of interval\n"]] == 1}] "an error line passed"
check failed_measure [expr {[llength [model::log_errors " meas tran t_80 when v(out_s)=2 fall=1 failed!\n"]] == 1}] "a failed measure passed"
check stopped_run [expr {[llength [model::log_errors "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n"]] == 1}] "a stopped transient passed"

# PIXEL
# fd falls 80 mV for 2,000 e- put on it (4.00544 fF), 77 mV for the same charge moved from pg less
# 1 mV in the dark (0.9625), col falls 66.4 mV (0.83); a 0.5 V step crosses 20 and 80 % 100 ns
# apart (3 V/us) and its tail falls from 40 to 10 mV in 50 ln 4 ns (50 ns).
set pixel {fd_dark_pre 3.1 fd_dark_post 3.099 fd_lit_pre 3.1 fd_lit_post 3.022 fd_inj_pre 3.1
    fd_inj_post 3.02 col_inj_pre 1.6 col_inj_post 1.5336 out_step_pre 2.4 out_step_final 1.9
    t_20 10e-9 t_80 110e-9 t_40mv 200e-9 t_10mv 269.3147181e-9}
set got [model::pixel_parameters $pixel]
set want {C_FD_F 4.00544e-15 ETA_TX 0.9625 A_PIX 0.83 TAU_NS 50.0 SLEW_V_PER_US 3.0 COL_RST_V 1.6}
dict for {name value} $want {
    check pixel_$name [near [dict get $got $name] $value 1e-4] "$name = [dict get $got $name], want $value"
}
check pixel_charge_swapped [catch {model::pixel_parameters [dict replace $pixel fd_inj_pre 3.02 fd_inj_post 3.1]}] "a rising fd was accepted"
check pixel_transfer_swapped [catch {model::pixel_parameters [dict replace $pixel fd_lit_pre 3.022 fd_lit_post 3.1]}] "a transfer that raised fd was accepted"
check pixel_edges_swapped [catch {model::pixel_parameters [dict replace $pixel t_20 110e-9 t_80 10e-9]}] "crossings out of order were accepted"
check pixel_missing [catch {model::pixel_parameters [dict remove $pixel t_10mv]}] "a missing crossing was accepted"

# CORE
# col falls 70 mV between the holds in the lit row and out_r - out_s rises 69.3 mV from 1 mV
# (0.99); a step of 1.2 mV with a 0.1 mV carry and a half cell of 0.6 mV.
set core {col_dark_r 1.6 col_dark_s 1.6 out_r_dark 2.4005 out_s_dark 2.3995 col_lit_r 1.6
    col_lit_s 1.53 out_r_lit 2.4005 out_s_lit 2.3302 diff_16 0.0 diff_16h -0.0006 diff_0 0.0193
    diff_15 0.0013 diff_31 -0.018}
set got [model::core_parameters $core]
set want {A_CORE 0.99 V_DARK_V 2.4 OFFSET_MV 1.0 STEP_MV 1.2 HALF_MV 0.6 CARRY_MV 0.1}
dict for {name value} $want {
    check core_$name [near [dict get $got $name] $value 1e-4] "$name = [dict get $got $name], want $value"
}
check core_holds_swapped [catch {model::core_parameters [dict replace $core col_lit_r 1.53 col_lit_s 1.6]}] "a rising col was accepted"
check core_codes_swapped [catch {model::core_parameters [dict replace $core diff_0 -0.018 diff_31 0.0193]}] "a trim that raises out_r - out_s was accepted"

# CONVERSION GAIN
check cg_known [near [model::cds_gain 2.4 2.3995 2.4 2.332 2000] 33.75 1e-6] "cds_gain [model::cds_gain 2.4 2.3995 2.4 2.332 2000]"
check cg_outputs_swapped [expr {[model::cds_gain 2.3995 2.4 2.332 2.4 2000] < 0}] "swapped outputs gave a positive gain"
check err_known [near [model::error_pct 35.0 33.8] 3.550296 1e-5] "error_pct [model::error_pct 35.0 33.8]"
check err_over_transistors [near [model::error_pct 33.8 35.0] 3.428571 1e-5] "error_pct [model::error_pct 33.8 35.0]"
check err_sign [near [model::error_pct 33.8 -33.8] 200.0 1e-9] "a negative gain was not counted in full"
check err_zero [catch {model::error_pct 33.8 0.0}] "a zero gain was accepted"

# DECKS
set dir [file join $root build test_model]; file mkdir $dir
set f [open $dir/deck.sp w]; puts $f "title\n.include @HEADER@\n.param a=@COL_RST_V@\n.end"; close $f
check deck_token_left [catch {model::write_deck $dir/deck.sp {@HEADER@ h.spice} $dir/out.sp}] "a token left in a deck was accepted"
check deck_tokens [expr {![catch {model::write_deck $dir/deck.sp {@HEADER@ h.spice @COL_RST_V@ 1.6} $dir/out.sp}]
    && [string match "*.include h.spice\n.param a=1.6*" [read [set g [open $dir/out.sp]]][close $g]]}] "tokens not replaced"
check cli_without_corner [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh [file join $root benches model.tcl]}] "the bench ran with no run folder"

# MODEL ON THE CG ROWS
# With a 5 ns pole and a fast slew every row has settled, and the model's CDS gain is eta q / C_fd A_pix A_core: 0.9625 x 40.0 uV/e-
# x 0.83 x 0.99 = 31.6352 uV/e- for C_fd = 4.00544 fF.
set command [list iverilog -g2012 -s model_top -o $dir/model.vvp -Pmodel_top.C_FD_F=4.00544e-15 -Pmodel_top.ETA_TX=0.9625 \
    -Pmodel_top.A_PIX=0.83 -Pmodel_top.A_CORE=0.99 -Pmodel_top.OFFSET_MV=1.0 -Pmodel_top.CARRY_MV=-0.1 \
    -Pmodel_top.TAU_NS=5.0 -Pmodel_top.SLEW_V_PER_US=100.0 \
    $root/model/column_model.sv $root/benches/model.top.sv]
if {[catch {exec {*}$command} message] || [catch {exec vvp -n $dir/model.vvp} output]} {
    check model_runs 0 "iverilog or vvp: [expr {[info exists output] ? $output : $message}]"
} else {
    set got [model::read_values $output {cg_uv_per_e cds_dark_mv}]
    check model_cg [near [dict get $got cg_uv_per_e] 31.6352 1e-4] "cg_uv_per_e = [dict get $got cg_uv_per_e]"
    check model_dark [near [dict get $got cds_dark_mv] 1.0 1e-6] "cds_dark_mv = [dict get $got cds_dark_mv]"
}

# NOISE DECK
# The noise bench's deck gets this run's header and netlist in place of its cell files; a deck
# whose includes have changed must stop the bench.
check noise_deck [expr {![catch {model::noise_deck /run/h.spice /run/c.spice $dir/noise/run.sp} message]
    && [string match "*.include /run/h.spice\n.include /run/c.spice\n*" [set text [read [set g [open $dir/noise/run.sp]]]][close $g]]
    && ![string match *../cells/* $text]}] "deck not written as expected: $message"
set f [open $dir/noise_old.sp w]; puts $f "noise\n.include ../cells/column.sp\n.include common.inc\n.end"; close $f
check noise_deck_changed [catch {model::noise_deck /run/h.spice /run/c.spice $dir/noise/old.sp $dir/noise_old.sp}] "a deck without the core's include was accepted"
