#!/usr/bin/env tclsh
namespace eval model {
    variable q_e 1.602176634e-19
    variable signal_e 2000.0
    variable range_mv 500.0
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $model::root benches noise_post.tcl]

# NGSPICE OUTPUT
# A value is printed as "name = value", or with its plot as "tran1.name = value". Every name asked
# for must be there as a number, and the last printing counts.
proc model::read_values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {$name ni $names} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name is not a number: '$value'"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "$name is missing" }
    }
    return $found
}

# Lines that void a run: ngspice's errors, a failed measure, a stopped analysis.
proc model::log_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# PIXEL
# fd's capacitance from a charge put on fd with tx low, and the transfer's share from the same
# charge moved from pg, less a dark transfer. The dark transfer's own fall of fd is tx's injection. The follower's gain is col over fd for the charge on
# fd. The slew is taken between 20 and 80 % of the large step at out_s, and the pole from its
# tail between 40 and 10 mV from the final level. col's source resistance is its fall for 0.5 uA.
proc model::pixel_parameters {v} {
    variable q_e
    variable signal_e
    dict with v {}
    set fd_inj [expr {$fd_inj_pre - $fd_inj_post}]
    set fd_lit [expr {($fd_lit_pre - $fd_lit_post) - ($fd_dark_pre - $fd_dark_post)}]
    set col_inj [expr {$col_inj_pre - $col_inj_post}]
    set step [expr {$out_step_pre - $out_step_final}]
    if {$fd_inj <= 0} { error "fd did not fall with the charge put on it ($fd_inj V)" }
    if {$fd_lit <= 0} { error "fd did not fall with the charge moved from pg ($fd_lit V)" }
    if {$col_inj <= 0} { error "col did not follow fd down ($col_inj V)" }
    if {$step <= 0} { error "out_s did not fall with the large step ($step V)" }
    if {!($t_20 < $t_80 && $t_80 < $t_40mv && $t_40mv < $t_10mv)} {
        error "the step's crossings are out of order: $t_20 $t_80 $t_40mv $t_10mv"
    }
    if {$col_in <= $col_out} { error "col did not fall with the current taken from it ($col_in V, $col_out V)" }
    return [dict create \
        C_FD_F        [expr {$signal_e * $q_e / $fd_inj}] \
        ETA_TX        [expr {$fd_lit / $fd_inj}] \
        TX_DARK_MV    [expr {($fd_dark_pre - $fd_dark_post) * 1e3}] \
        A_PIX         [expr {$col_inj / $fd_inj}] \
        TAU_NS        [expr {($t_10mv - $t_40mv) / log(4.0) * 1e9}] \
        SLEW_V_PER_US [expr {0.6 * $step / ($t_80 - $t_20) * 1e-6}] \
        COL_RST_V     $col_inj_pre \
        R_COL_OHM     [expr {($col_in - $col_out) / 0.5e-6}] \
        COL_STEP_V    $col_inj \
        STEP_V        $step]
}

# CORE
# The gain is the change of out_r - out_s over the change of col between the two holds' instants,
# from a dark row to a lit one. The dark level and the offset are read with both holds tracking at
# code 16, and each pedestal is its output's shift from there once the dark row holds. Four codes
# added on the held samples move out_r - out_s by (1 + K_HOLD) times what they move it while both
# track. The trim step is the mean over both halves of the code range, and the carry what the fall
# from code 15 to 16 adds to it.
proc model::core_parameters {v} {
    dict with v {}
    set col_dark [expr {$col_dark_r - $col_dark_s}]
    set col_lit [expr {$col_lit_r - $col_lit_s}]
    set cds_dark [expr {$out_r_dark - $out_s_dark}]
    set cds_lit [expr {$out_r_lit - $out_s_lit}]
    set track_step [expr {($out_r_trk - $out_s_trk) - ($out_r_trk20 - $out_s_trk20)}]
    set held_step [expr {$cds_dark - ($out_r_held20 - $out_s_held20)}]
    if {$col_lit - $col_dark <= 0} { error "col did not fall in the lit row ([expr {$col_lit - $col_dark}] V)" }
    if {$diff_0 <= $diff_31} { error "the trim does not lower out_r - out_s ($diff_0 V at code 0, $diff_31 V at 31)" }
    if {$track_step <= 0} { error "four codes did not lower out_r - out_s while both holds track ($track_step V)" }
    if {$held_step <= 0} { error "four codes did not lower out_r - out_s on the held samples ($held_step V)" }
    set step [expr {(($diff_0 - $diff_15) + ($diff_16 - $diff_31)) / 30.0}]
    return [dict create \
        A_CORE    [expr {($cds_lit - $cds_dark) / ($col_lit - $col_dark)}] \
        V_DARK_V  [expr {($out_r_trk + $out_s_trk) / 2.0}] \
        OFFSET_MV [expr {($out_r_trk - $out_s_trk) * 1e3}] \
        STEP_MV   [expr {$step * 1e3}] \
        HALF_MV   [expr {($diff_16 - $diff_16h) * 1e3}] \
        CARRY_MV  [expr {($diff_15 - $diff_16 - $step) * 1e3}] \
        PED_R_MV  [expr {($out_r_dark - $out_r_trk) * 1e3}] \
        PED_S_MV  [expr {($out_s_dark - $out_s_trk) * 1e3}] \
        K_HOLD    [expr {$held_step / $track_step - 1.0}] \
        CDS_DARK_MV [expr {$cds_dark * 1e3}]]
}

# DECISION
# The model's trim correction in mV from code 16 with th off, for a code in half units.
proc model::correction_mv {half_code step half carry} {
    set code [expr {$half_code / 2}]
    return [expr {$step * ($code - 16) + $half * ($half_code % 2) + ($code >= 16 ? 0.0 : -$carry)}]
}

# The comparator is timed at the half codes four above and four below the one nearest the balance,
# so out_r - out_s is about two steps either way. At one step the drawn comparator's own offset
# (up to 0.75 mV) left too little overdrive, and at slow_hot and fast_hot a decision did not turn
# dec over within its clock.
proc model::decision_codes {offset_mv step_mv half_mv carry_mv} {
    if {$step_mv <= 0} { error "the trim step is not positive ($step_mv mV)" }
    set nearest 0
    for {set code 0} {$code <= 63} {incr code} {
        set gap [expr {abs($offset_mv - [correction_mv $code $step_mv $half_mv $carry_mv])}]
        if {![info exists best] || $gap < $best} { set best $gap; set nearest $code }
    }
    if {$nearest < 4 || $nearest > 59} { error "the balance lies at the end of the code range (half code $nearest)" }
    return [list [expr {$nearest - 4}] [expr {$nearest + 4}]]
}

# The decision delay is the longest of the three decisions that turn dec over.
proc model::decision_delay {v} {
    dict with v {}
    if {$diff_up_mv <= 0 || $diff_down_mv >= 0} {
        error "the trial codes did not put out_r either side of out_s ($diff_up_mv mV, $diff_down_mv mV)"
    }
    if {$dec_first_high != 1} { error "the first decision did not set dec" }
    set delays [list $delay_fall2_ns $delay_rise3_ns $delay_fall4_ns]
    foreach delay $delays {
        if {$delay <= 0} { error "dec moved before cmp_clk rose ($delay ns)" }
    }
    return [tcl::mathfunc::max {*}$delays]
}

# RANGE
# The pixel deck prints large_fd, the column's mode from the corner's netlist, and the range rows
# are the linearity bench's for that pixel.
proc model::range_rows_file {root mode} {
    if {![string is double -strict $mode] || ($mode != 0 && $mode != 1)} { error "large_fd is '$mode', neither 0 nor 1" }
    return [file join $root benches [expr {$mode == 1 ? "linearity_large_fd.rows.inc" : "linearity.rows.inc"}]]
}

# The model reads six rows of equal steps from zero: the step in electrons.
proc model::range_step {electrons} {
    if {[llength $electrons] != 6} { error "the range has [llength $electrons] rows, not six" }
    set step [lindex $electrons 1]
    if {$step <= 0} { error "the range's first step is not positive ($step e-)" }
    foreach e $electrons k {0 1 2 3 4 5} {
        if {$e != $k * $step} { error "the range's rows are not equal steps from zero: $electrons" }
    }
    return $step
}

# The rows' electrons, from the row file's header line; the first row is discarded.
proc model::range_electrons {rows_file} {
    set f [open $rows_file]; set text [read $f]; close $f
    if {![regexp -line {signal electrons:((?:\s+\d+)+)\s*$} $text -> list]} {
        error "[file tail $rows_file]: no line of signal electrons"
    }
    return [lrange $list 1 end]
}

# Rows printed by the model as "range ELECTRONS MV", in the order given.
proc model::model_range {text electrons} {
    set rows {}
    foreach {- e mv} [regexp -all -inline -line {^range (\d+) (\S+)$} $text] {
        if {![string is double -strict $mv]} { error "the model's row at $e e- is not a number: '$mv'" }
        lappend rows $e $mv
    }
    if {[dict keys $rows] ne $electrons} { error "the model printed rows at [dict keys $rows] e-, not $electrons" }
    return $rows
}

# The least-squares slope in uV/e- over the rows that lie within range_mv of the transistors'
# first row. Both curves are fitted on those same rows.
proc model::range_rows {transistors} {
    variable range_mv
    set first [lindex $transistors 1]
    set inside {}
    dict for {e mv} $transistors {
        if {$mv - $first <= $range_mv} { lappend inside $e }
    }
    if {[llength $inside] < 3} { error "fewer than three rows lie within $range_mv mV" }
    return $inside
}

# ETA_TX is taken at signal_e, which must be none of the rows the slope is fitted on, or the model
# would agree there by construction.
proc model::fitted_apart {inside} {
    variable signal_e
    foreach e $inside {
        if {$e == $signal_e} { error "the range rows include $e e-, where ETA_TX is taken" }
    }
}

proc model::slope_uv_per_e {rows inside} {
    set n 0; set sx 0.0; set sy 0.0
    foreach e $inside {
        if {![dict exists $rows $e]} { error "no row at $e e-" }
        set sx [expr {$sx + $e}]; set sy [expr {$sy + [dict get $rows $e]}]; incr n
    }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set sxy 0.0; set sxx 0.0
    foreach e $inside {
        set sxy [expr {$sxy + ($e - $mx) * ([dict get $rows $e] - $my)}]
        set sxx [expr {$sxx + ($e - $mx) ** 2}]
    }
    if {$sxx == 0} { error "the rows carry one signal only" }
    return [expr {$sxy / $sxx * 1e3}]
}

# CONVERSION GAIN
proc model::error_pct {model transistors} {
    if {$transistors == 0} { error "the transistors' slope is zero" }
    return [expr {abs($model - $transistors) / abs($transistors) * 100.0}]
}

# RUNS
# A deck is written from its template with every @NAME@ replaced, and a token left over is an error.
proc model::write_deck {template tokens path} {
    set f [open $template]; set text [read $f]; close $f
    set text [string map $tokens $text]
    if {[regexp {@[A-Z_]+@} $text left]} { error "[file tail $template]: $left is not given" }
    set f [open $path w]; puts -nonewline $f $text; close $f
}

proc model::run_ngspice {deck names} {
    set log [file rootname $deck].log
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set f [open $log]; set text [read $f]; close $f
    set bad [log_errors $text]
    if {$failed || [llength $bad]} {
        error "[file tail $deck]: [expr {$failed ? $message : [lindex $bad 0]}] (see $log)"
    }
    return [read_values $text $names]
}

# NOISE
# The noise bench's own deck, its includes pointed at this run's netlist, runs in a folder of its
# own, because it writes its spectra to fixed file names. Its post script gives the estimate.
proc model::noise_deck {header netlist path {source ""}} {
    variable root
    if {$source eq ""} { set source $root/benches/noise.sp }
    set f [open $source]; set text [read $f]; close $f
    set includes [list \
        ../cells/readout_core.sp ".include $header\n.include $netlist" \
        ../cells/column.sp ".include $root/cells/column.sp" \
        common.inc ".include $root/benches/common.inc" \
        code16.inc ".include $root/benches/code16.inc"]
    foreach {file replacement} $includes {
        set line ".include $file"
        if {[llength [lsearch -all -exact [split $text \n] $line]] != 1} { error "[file tail $source]: '$line' is not there once" }
        set text [string map [list "$line\n" "$replacement\n"] $text]
    }
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}

proc model::noise_estimate {header netlist folder temp_c} {
    noise_deck $header $netlist $folder/run.sp
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    set f [open $folder/run.log]; set text [read $f]; close $f
    set bad [log_errors $text]
    if {$failed || [llength $bad]} {
        error "noise deck: [expr {$failed ? $message : [lindex $bad 0]}] (see $folder/run.log)"
    }
    return [dict get [noise_post::evaluate $folder $temp_c] read_e]
}

proc model::format_value {value} { format %.6g $value }

proc model::main {} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set tokens [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) @ROOT@ $root]

    # PIXEL ON ITS LOAD
    write_deck $root/benches/model.pixel.sp $tokens $dir/model.pixel.sp
    set pixel_values [run_ngspice $dir/model.pixel.sp {
        fd_dark_pre fd_dark_post fd_lit_pre fd_lit_post fd_inj_pre fd_inj_post col_inj_pre
        col_inj_post out_step_pre out_step_final t_20 t_80 t_40mv t_10mv col_in col_out large_fd}]
    set pixel [pixel_parameters $pixel_values]
    set range_file [range_rows_file $root [dict get $pixel_values large_fd]]

    # CORE AT THE PIXEL'S LEVELS
    set levels [list @COL_RST_V@ [dict get $pixel COL_RST_V] @COL_STEP_V@ [dict get $pixel COL_STEP_V] \
        @R_COL_OHM@ [format %.6g [dict get $pixel R_COL_OHM]]]
    write_deck $root/benches/model.core.sp [concat $tokens $levels] $dir/model.core.sp
    set core [core_parameters [run_ngspice $dir/model.core.sp {
        out_r_trk20 out_s_trk20 out_r_trk out_s_trk out_r_held20 out_s_held20
        col_dark_r col_dark_s out_r_dark out_s_dark col_lit_r col_lit_s out_r_lit out_s_lit
        diff_16 diff_16h diff_0 diff_15 diff_31}]]

    # COMPARATOR ON THE CORE
    set codes [decision_codes [dict get $core OFFSET_MV] [dict get $core STEP_MV] [dict get $core HALF_MV] [dict get $core CARRY_MV]]
    set trials [list @CODE_UP@ [lindex $codes 0] @CODE_DOWN@ [lindex $codes 1]]
    write_deck $root/benches/model.decision.sp [concat $tokens $levels $trials] $dir/model.decision.sp
    set t_dec_ns [decision_delay [run_ngspice $dir/model.decision.sp {
        diff_up_mv diff_down_mv dec_first_high delay_fall2_ns delay_rise3_ns delay_fall4_ns}]]

    # NOISE ESTIMATE
    set noise_e [noise_estimate $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $dir/noise $::env(SIGNOFF_TEMP)]

    # PARAMETERS
    # OFFSET_MV is the model's offset_mv input at code 16 with both holds tracking. NOISE_E is an
    # estimate, left out of the range rows so that they read the gain alone.
    set parameters [dict create]
    foreach name {C_FD_F ETA_TX TX_DARK_MV A_PIX TAU_NS SLEW_V_PER_US} { dict set parameters $name [dict get $pixel $name] }
    foreach name {A_CORE V_DARK_V OFFSET_MV STEP_MV HALF_MV CARRY_MV PED_R_MV PED_S_MV K_HOLD} {
        dict set parameters $name [dict get $core $name]
    }
    dict set parameters T_DEC_NS $t_dec_ns
    dict set parameters NOISE_E $noise_e
    set f [open $dir/column_model.params w]
    puts $f "# column_model parameters at $::env(SIGNOFF_CORNER), from the block decks in this folder"
    puts $f "# NOISE_E is an ESTIMATE: .noise of the tracking states, weighted for CDS (noise bench)"
    dict for {name value} $parameters { puts $f "$name [format_value $value]" }
    close $f
    puts "model: noise_e is an ESTIMATE from .noise weighted by the CDS transfer function"
    puts "c_fd_ff = [format_value [expr {[dict get $parameters C_FD_F] * 1e15}]]"
    foreach name {ETA_TX TX_DARK_MV A_PIX A_CORE V_DARK_V OFFSET_MV TAU_NS SLEW_V_PER_US STEP_MV HALF_MV CARRY_MV
            PED_R_MV PED_S_MV K_HOLD T_DEC_NS NOISE_E} {
        puts "[string tolower $name] = [format_value [dict get $parameters $name]]"
    }
    puts "r_col_kohm = [format_value [expr {[dict get $pixel R_COL_OHM] * 1e-3}]]"
    puts "cds_dark_mv = [format_value [dict get $core CDS_DARK_MV]]"
    puts "out_step_v = [format_value [dict get $pixel STEP_V]]"

    # MODEL ON THE RANGE ROWS
    set electrons [range_electrons $range_file]
    set command [list iverilog -g2012 -s model_top -o $dir/model.vvp -Pmodel_top.RANGE_STEP_E=[range_step $electrons]]
    dict for {name value} $parameters {
        if {$name ne "NOISE_E"} { lappend command -Pmodel_top.$name=[format %.9g $value] }
    }
    lappend command $root/model/column_model.sv $root/benches/model.top.sv
    if {[catch {exec {*}$command >& $dir/model.iverilog.log} message]} { error "iverilog: $message (see $dir/model.iverilog.log)" }
    if {[catch {exec vvp -n $dir/model.vvp >& $dir/model.vvp.log} message]} { error "vvp: $message (see $dir/model.vvp.log)" }
    set f [open $dir/model.vvp.log]; set text [read $f]; close $f
    set model_rows [model_range $text $electrons]

    # TRANSISTORS ON THE RANGE ROWS
    write_deck $root/benches/model.range.sp [concat $tokens [list @RANGE_ROWS@ $range_file]] $dir/model.range.sp
    set values [run_ngspice $dir/model.range.sp {y0 y1 y2 y3 y4 y5}]
    set transistor_rows {}
    foreach e $electrons name {y0 y1 y2 y3 y4 y5} {
        if {$e eq "" || $name eq ""} { error "the range deck reads six rows, the row file gives [llength $electrons]" }
        lappend transistor_rows $e [expr {[dict get $values $name] * 1e3}]
    }
    set inside [range_rows $transistor_rows]
    fitted_apart $inside
    set slope_model [slope_uv_per_e $model_rows $inside]
    set slope_transistors [slope_uv_per_e $transistor_rows $inside]

    puts "dark_model_mv = [format_value [dict get $model_rows 0]]"
    puts "dark_transistors_mv = [format_value [dict get $transistor_rows 0]]"
    puts "range_rows = [llength $inside]"
    puts "range_top_e = [lindex $inside end]"
    puts "cg_model_uv_per_e = [format_value $slope_model]"
    puts "cg_transistors_uv_per_e = [format_value $slope_transistors]"
    puts "cg_err_pct = [format_value [error_pct $slope_model $slope_transistors]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
