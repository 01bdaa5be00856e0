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
check measure_syntax [expr {[llength [model::log_errors "Error: measure  diff_up  find(FIND) : bad syntax of WHEN\n"]] == 1}] "a measure's syntax error passed"
check stopped_run [expr {[llength [model::log_errors "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n"]] == 1}] "a stopped transient passed"

# PIXEL
# fd falls 80 mV for 2,000 e- put on it (4.00544 fF), 77 mV for the same charge moved from pg less
# 1 mV in the dark (0.9625), col falls 66.4 mV (0.83); a 0.5 V step crosses 20 and 80 % 100 ns
# apart (3 V/us) and its tail falls from 40 to 10 mV in 50 ln 4 ns (50 ns). col moves 6 mV
# between 0.25 uA in and 0.25 uA out (12 kohm).
set pixel {fd_dark_pre 3.1 fd_dark_post 3.099 fd_lit_pre 3.1 fd_lit_post 3.022 fd_inj_pre 3.1
    fd_inj_post 3.02 col_inj_pre 1.6 col_inj_post 1.5336 out_step_pre 2.4 out_step_final 1.9
    t_20 10e-9 t_80 110e-9 t_40mv 200e-9 t_10mv 269.3147181e-9 col_in 1.603 col_out 1.597}
set got [model::pixel_parameters $pixel]
set want {C_FD_F 4.00544e-15 ETA_TX 0.9625 TX_DARK_MV 1.0 A_PIX 0.83 TAU_NS 50.0 SLEW_V_PER_US 3.0
    COL_RST_V 1.6 R_COL_OHM 12000.0}
dict for {name value} $want {
    check pixel_$name [near [dict get $got $name] $value 1e-4] "$name = [dict get $got $name], want $value"
}
check pixel_charge_swapped [catch {model::pixel_parameters [dict replace $pixel fd_inj_pre 3.02 fd_inj_post 3.1]}] "a rising fd was accepted"
check pixel_transfer_swapped [catch {model::pixel_parameters [dict replace $pixel fd_lit_pre 3.022 fd_lit_post 3.1]}] "a transfer that raised fd was accepted"
check pixel_edges_swapped [catch {model::pixel_parameters [dict replace $pixel t_20 110e-9 t_80 10e-9]}] "crossings out of order were accepted"
check pixel_missing [catch {model::pixel_parameters [dict remove $pixel t_10mv]}] "a missing crossing was accepted"
check pixel_source_swapped [catch {model::pixel_parameters [dict replace $pixel col_in 1.597 col_out 1.603]}] "col rising with the current taken was accepted"
check pixel_source_missing [catch {model::pixel_parameters [dict remove $pixel col_out]}] "a missing operating point was accepted"

# CORE
# col falls 70 mV between the holds in the lit row and out_r - out_s rises 69.3 mV (0.99); a step
# of 1.2 mV with a 0.1 mV carry and a half cell of 0.6 mV. Tracking at code 16 the outputs sit at
# 2.4005 and 2.3995 V (1.0 mV), and four codes lower that to -3.8 mV. Held in the row's order out_r
# moves +0.8 mV and out_s -0.3 mV, and four codes then move out_r - out_s by 5.28 mV (K = 0.1).
set core {out_r_trk20 2.3981 out_s_trk20 2.4019 out_r_trk 2.4005 out_s_trk 2.3995
    out_r_held20 2.39602 out_s_held20 2.3992
    col_dark_r 1.6 col_dark_s 1.6 out_r_dark 2.4013 out_s_dark 2.3992 col_lit_r 1.6
    col_lit_s 1.53 out_r_lit 2.4013 out_s_lit 2.3299 diff_16 0.0 diff_16h -0.0006 diff_0 0.0193
    diff_15 0.0013 diff_31 -0.018}
set got [model::core_parameters $core]
set want {A_CORE 0.99 V_DARK_V 2.4 OFFSET_MV 1.0 STEP_MV 1.2 HALF_MV 0.6 CARRY_MV 0.1
    PED_R_MV 0.8 PED_S_MV -0.3 K_HOLD 0.1 CDS_DARK_MV 2.1}
dict for {name value} $want {
    check core_$name [near [dict get $got $name] $value 1e-4] "$name = [dict get $got $name], want $value"
}
check core_holds_swapped [catch {model::core_parameters [dict replace $core col_lit_r 1.53 col_lit_s 1.6]}] "a rising col was accepted"
check core_codes_swapped [catch {model::core_parameters [dict replace $core diff_0 -0.018 diff_31 0.0193]}] "a trim that raises out_r - out_s was accepted"
check core_tracking_codes_swapped [catch {model::core_parameters [dict replace $core out_r_trk20 2.4005 out_s_trk20 2.3995 out_r_trk 2.3981 out_s_trk 2.4019]}] "four codes that raised the tracking difference were accepted"
check core_held_codes_swapped [catch {model::core_parameters [dict replace $core out_r_held20 2.4013 out_r_dark 2.39602]}] "four codes that raised the held difference were accepted"
check core_missing [catch {model::core_parameters [dict remove $core out_s_held20]}] "a missing held level was accepted"

# DECISION
# A step of 1.2 mV, a half cell of 0.6 mV and a 0.1 mV carry below code 16.
check correction_code20 [near [model::correction_mv 40 1.2 0.6 0.1] 4.8 1e-9] "[model::correction_mv 40 1.2 0.6 0.1]"
check correction_half [near [model::correction_mv 41 1.2 0.6 0.1] 5.4 1e-9] "[model::correction_mv 41 1.2 0.6 0.1]"
check correction_carry [near [model::correction_mv 30 1.2 0.6 0.1] -1.3 1e-9] "[model::correction_mv 30 1.2 0.6 0.1]"
check decision_codes_positive [expr {[model::decision_codes 5.0 1.2 0.6 0.0] eq {36 44}}] "[model::decision_codes 5.0 1.2 0.6 0.0]"
check decision_codes_negative [expr {[model::decision_codes -5.0 1.2 0.6 0.0] eq {20 28}}] "[model::decision_codes -5.0 1.2 0.6 0.0]"
check decision_codes_end [catch {model::decision_codes 40.0 1.2 0.6 0.0}] "a balance past the top code was accepted"
check decision_codes_no_step [catch {model::decision_codes 1.0 0.0 0.0 0.0}] "a zero step was accepted"
set decision {diff_up_mv 1.1 diff_down_mv -1.3 dec_first_high 1 delay_fall2_ns 3.1 delay_rise3_ns 4.7 delay_fall4_ns 2.2}
check decision_delay_middle [near [model::decision_delay $decision] 4.7 1e-9] "[model::decision_delay $decision]"
check decision_delay_first [near [model::decision_delay [dict replace $decision delay_fall2_ns 6.3]] 6.3 1e-9] "the first delay was not the worst"
check decision_delay_last [near [model::decision_delay [dict replace $decision delay_fall4_ns 7.9]] 7.9 1e-9] "the last delay was not the worst"
check decision_inputs_swapped [catch {model::decision_delay [dict replace $decision diff_up_mv -1.3 diff_down_mv 1.1]}] "trials on the wrong sides were accepted"
check decision_first_low [catch {model::decision_delay [dict replace $decision dec_first_high 0]}] "a first decision that left dec low was accepted"
check decision_early [catch {model::decision_delay [dict replace $decision delay_rise3_ns -0.5]}] "dec moving before cmp_clk was accepted"
check decision_missing [catch {model::decision_delay [dict remove $decision delay_rise3_ns]}] "a missing delay was accepted"

# RANGE
set dir [file join $root build test_model]; file mkdir $dir
set f [open $dir/rows.inc w]; puts $f "* rows\n* rows start at 2.4 us; 4 rows; signal electrons: 0 0 2860 5720\nv1 a 0 0"; close $f
check range_electrons [expr {[model::range_electrons $dir/rows.inc] eq {0 2860 5720}}] "[model::range_electrons $dir/rows.inc]"
set f [open $dir/rows_bad.inc w]; puts $f "* rows\nv1 a 0 0"; close $f
check range_electrons_missing [catch {model::range_electrons $dir/rows_bad.inc}] "a row file without electrons was accepted"
check range_file_missing [catch {model::range_electrons $dir/none.inc}] "a missing row file was accepted"
set text "range 0 1.5\nrange 2860 101.5\nrange 5720 201.5\n"
check model_range_read [expr {[model::model_range $text {0 2860 5720}] eq {0 1.5 2860 101.5 5720 201.5}}] "[model::model_range $text {0 2860 5720}]"
check model_range_garbled [catch {model::model_range "range 0 1.5\nrange 2860 1o1.5\nrange 5720 2.0\n" {0 2860 5720}}] "a garbled row was accepted"
check model_range_missing [catch {model::model_range "range 0 1.5\nrange 5720 201.5\n" {0 2860 5720}}] "a missing row was accepted"
# The range rows follow the pixel deck's large_fd: the base's file or the large fd's.
check range_file_base [expr {[file tail [model::range_rows_file $root 0]] eq "linearity.rows.inc"}] "[model::range_rows_file $root 0]"
check range_file_large [expr {[file tail [model::range_rows_file $root 1]] eq "linearity_large_fd.rows.inc"}] "[model::range_rows_file $root 1]"
check range_file_printed [expr {[file tail [model::range_rows_file $root 1.0]] eq "linearity_large_fd.rows.inc"}] "large_fd printed as 1.0 was refused"
check range_file_bad_mode [catch {model::range_rows_file $root 2}] "large_fd 2 was accepted"
check range_file_half [catch {model::range_rows_file $root 0.5}] "large_fd 0.5 was accepted"
check range_file_empty_mode [catch {model::range_rows_file $root ""}] "an empty large_fd was accepted"
check range_step_base [expr {[model::range_step [model::range_electrons [model::range_rows_file $root 0]]] == 2860}] "base step"
check range_step_large [expr {[model::range_step [model::range_electrons [model::range_rows_file $root 1]]] == 4000}] "large fd step"
check range_step_unequal [catch {model::range_step {0 4000 8000 12000 16000 21000}}] "unequal steps were accepted"
check range_step_five [catch {model::range_step {0 4000 8000 12000 16000}}] "five rows were accepted"
check range_step_zero [catch {model::range_step {0 0 0 0 0 0}}] "a zero step was accepted"
check range_step_falling [catch {model::range_step {0 -4000 -8000 -12000 -16000 -20000}}] "a falling range was accepted"

# 35 uV/e- from 1.0 mV: 14,300 e- lies 500.5 mV above the first row and is left out.
set line {}
foreach e {0 2860 5720 8580 11440 14300} { lappend line $e [expr {1.0 + 0.035 * $e}] }
set inside [model::range_rows $line]
check range_rows_known [expr {$inside eq {0 2860 5720 8580 11440}}] "$inside"
check range_rows_few [catch {model::range_rows {0 1.0 2860 400.0 5720 800.0}}] "a fit on two rows was accepted"
check fitted_apart [expr {![catch {model::fitted_apart $inside}]}] "rows apart from 2,000 e- were refused"
check fitted_at_eta [catch {model::fitted_apart {0 2000 5720}}] "a row at the transfer's own 2,000 e- was accepted"
check slope_known [near [model::slope_uv_per_e $line $inside] 35.0 1e-9] "[model::slope_uv_per_e $line $inside]"
set bent [dict replace $line 0 0.0 11440 400.0]
# Rows 0, 101.1, 201.2, 301.3 and 400.0 mV about 5,720 e-: sxy = 5720 x 400 + 2860 x 200.2 =
# 2,860,572 and sxx = 81,796,000, so 34.97203 uV/e-.
check slope_bent [near [model::slope_uv_per_e $bent $inside] 34.97203 1e-6] "[model::slope_uv_per_e $bent $inside]"
set falling {}
dict for {e mv} $line { lappend falling $e [expr {-$mv}] }
check slope_sign [near [model::slope_uv_per_e $falling $inside] -35.0 1e-9] "a falling curve gave [model::slope_uv_per_e $falling $inside]"
check slope_missing_row [catch {model::slope_uv_per_e [dict remove $line 5720] $inside}] "a missing row was accepted"
check slope_one_signal [catch {model::slope_uv_per_e $line {2860 2860 2860}}] "a fit on one signal was accepted"

# CONVERSION GAIN
check err_known [near [model::error_pct 35.0 33.8] 3.550296 1e-5] "error_pct [model::error_pct 35.0 33.8]"
check err_over_transistors [near [model::error_pct 33.8 35.0] 3.428571 1e-5] "error_pct [model::error_pct 33.8 35.0]"
check err_sign [near [model::error_pct 33.8 -33.8] 200.0 1e-9] "a negative gain was not counted in full"
check err_zero [catch {model::error_pct 33.8 0.0}] "a zero gain was accepted"

# DECKS
set f [open $dir/deck.sp w]; puts $f "title\n.include @HEADER@\n.param a=@COL_RST_V@\n.end"; close $f
check deck_token_left [catch {model::write_deck $dir/deck.sp {@HEADER@ h.spice} $dir/out.sp}] "a token left in a deck was accepted"
check deck_tokens [expr {![catch {model::write_deck $dir/deck.sp {@HEADER@ h.spice @COL_RST_V@ 1.6} $dir/out.sp}]
    && [string match "*.include h.spice\n.param a=1.6*" [read [set g [open $dir/out.sp]]][close $g]]}] "tokens not replaced"
check cli_without_corner [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh [file join $root benches model.tcl]}] "the bench ran with no run folder"

# MODEL ON THE RANGE ROWS
# With a 5 ns pole and a fast slew every row has settled, and the model's CDS gain is eta q / C_fd A_pix A_core: 0.9625 x 40.0 uV/e-
# x 0.83 x 0.99 = 31.6352 uV/e- for C_fd = 4.00544 fF. The dark row reads the offset, the
# pedestals' difference and tx's 1 mV on fd through both followers: 1.0 + 0.5 + 0.2 + 0.8217 mV.
set command [list iverilog -g2012 -s model_top -o $dir/model.vvp -Pmodel_top.C_FD_F=4.00544e-15 -Pmodel_top.ETA_TX=0.9625 -Pmodel_top.TX_DARK_MV=1.0 \
    -Pmodel_top.A_PIX=0.83 -Pmodel_top.A_CORE=0.99 -Pmodel_top.OFFSET_MV=1.0 -Pmodel_top.CARRY_MV=-0.1 \
    -Pmodel_top.PED_R_MV=0.5 -Pmodel_top.PED_S_MV=-0.2 -Pmodel_top.K_HOLD=0.1 \
    -Pmodel_top.TAU_NS=5.0 -Pmodel_top.SLEW_V_PER_US=100.0 \
    $root/model/column_model.sv $root/benches/model.top.sv]
set electrons [model::range_electrons [file join $root benches linearity.rows.inc]]
if {[catch {exec {*}$command} message] || [catch {exec vvp -n $dir/model.vvp} output]} {
    check model_runs 0 "iverilog or vvp: [expr {[info exists output] ? $output : $message}]"
} elseif {[catch {model::model_range $output $electrons} rows]} {
    check model_rows 0 $rows
} else {
    check model_slope [near [model::slope_uv_per_e $rows $electrons] 31.6352 1e-4] "slope [model::slope_uv_per_e $rows $electrons]"
    check model_dark [near [dict get $rows 0] 2.5217 1e-6] "dark row [dict get $rows 0] mV"
}

# The large fd's rows through the model with the same parameters: the slope is the same and the
# rows are those of its row file.
set command_large [linsert $command 6 -Pmodel_top.RANGE_STEP_E=4000]
set electrons [model::range_electrons [model::range_rows_file $root 1]]
if {[catch {exec {*}$command_large} message] || [catch {exec vvp -n $dir/model.vvp} output]} {
    check model_large_runs 0 "iverilog or vvp: [expr {[info exists output] ? $output : $message}]"
} elseif {[catch {model::model_range $output $electrons} rows]} {
    check model_large_rows 0 $rows
} else {
    check model_large_slope [near [model::slope_uv_per_e $rows $electrons] 31.6352 1e-4] "slope [model::slope_uv_per_e $rows $electrons]"
    check model_large_top [expr {[lindex [dict keys $rows] end] == 20000}] "top row [lindex [dict keys $rows] end] e-"
}

# NOISE DECK
# The noise bench's deck gets this run's header and netlist in place of its cell files; a deck
# whose includes have changed must stop the bench.
check noise_deck [expr {![catch {model::noise_deck /run/h.spice /run/c.spice $dir/noise/run.sp} message]
    && [string match "*.include /run/h.spice\n.include /run/c.spice\n*" [set text [read [set g [open $dir/noise/run.sp]]]][close $g]]
    && ![string match *../cells/* $text]}] "deck not written as expected: $message"
set f [open $dir/noise_old.sp w]; puts $f "noise\n.include ../cells/column.sp\n.include common.inc\n.end"; close $f
check noise_deck_changed [catch {model::noise_deck /run/h.spice /run/c.spice $dir/noise/old.sp $dir/noise_old.sp}] "a deck without the core's include was accepted"
