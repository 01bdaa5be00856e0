#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches device_voltages.tcl]
proc check {name cond msg} { puts [expr {$cond ? "PASS $name" : "FAIL $name: $msg"}] }
proc near {a b} { expr {abs($a - $b) <= 1e-6 * max(1.0, abs($b))} }
set cases [file join $root tests cases device_voltages]
set tmp [file join $root build test_device_voltages]
file delete -force $tmp; file mkdir $tmp

# FLATTENING
set devices [dv::flatten [dv::read_deck [file join $cases netlist.sp]]]
set byname [dict create]
foreach d $devices { dict set byname [dict get $d name] $d }
check flatten_count [expr {[dict size $byname] == 5}] "[dict size $byname] devices: [dict keys $byname]"
set f [open [file join $cases expected.txt]]; set expected {}
foreach line [split [read $f] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lappend expected [lmap part [split $line |] { string trim $part }]
}
close $f
foreach item $expected {
    lassign $item name nodes
    set got [expr {[dict exists $byname $name] ? [dict get $byname $name nodes] : "missing"}]
    check "terminals_$name" [expr {$got eq $nodes}] "got '$got', want '$nodes'"
}
check flatten_capacitor [expr {[dict exists $byname xtop.xc] && [dict get $byname xtop.xc nodes] eq {xtop.mid 0}}] "xtop.xc not resolved"

proc flatten_text {text} {
    global tmp
    set path [file join $tmp bad.sp]
    set fh [open $path w]; puts $fh "* bad\n$text\n.end"; close $fh
    dv::flatten [dv::read_deck $path]
}
check missing_subckt [catch {flatten_text "x1 a b c d nowhere"} err] "an unknown subcircuit was accepted"
check port_count [catch {flatten_text ".subckt inv a y\nxn y a 0 0 sg13_hv_nmos\n.ends\nx1 a b c inv"} err] "a wrong port count was accepted"
check mosfet_nodes [catch {flatten_text "x1 a b c sg13_hv_nmos w=1u"} err] "a MOSFET with three nodes was accepted"
check unknown_element [catch {flatten_text ".subckt cell a b\nd1 a b dmodel\n.ends\nx1 a b cell"} err] "a diode inside a subcircuit was accepted"
check unclosed_subckt [catch {flatten_text ".subckt cell a b\nxn a b 0 0 sg13_hv_nmos"} err] "an unclosed subcircuit was accepted"

# KIT CARDS
set limits [dv::card_limits [file join $cases cards]]
set nmos [dict get $limits sg13_hv_nmos]
check cards_known [expr {[dict get $nmos vgd] == 3.1 && [dict get $nmos vsb] == 1.7 && [dict get $nmos header_vds] == 3.3
                         && [dict get $limits sg13_hv_pmos vdb] == 1.4 && [dict get $limits sg13_lv_nmos header_vds] == 1.5}] "read $limits"
check cards_missing_limit [catch {dv::card_limits [file join $cases cards_missing]}] "a card with no VSB_MAX was accepted"
if {[info exists env(PDK_ROOT)]} {
    set kit [dv::card_limits [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]]
    check kit_cards [expr {[dict get $kit sg13_hv_nmos vgs] == 3.0 && [dict get $kit sg13_hv_pmos vdb] == 1.6
                           && [dict get $kit sg13_lv_pmos vds] == 1.6 && [dict get $kit sg13_hv_nmos header_vds] == 3.3}] "read $kit"
} else { check kit_cards 0 "PDK_ROOT is not set" }

# STRESS THROUGH NGSPICE
# Sources alone drive the netlist's nodes, so every largest difference is known.
file copy -force [file join $cases waves.sp] $tmp
set ran [catch {exec sh -c "cd [file join $tmp] && ngspice -b waves.sp" 2>@1} out]
check waves_ran [expr {!$ran && [file exists [file join $tmp waves.raw]]}] "ngspice: [string range $out end-300 end]"
set pairs [dv::pairs $devices]
set script [file join $tmp stress.ctl]
set fh [open $script w]; puts -nonewline $fh [dv::control_script [file join $tmp waves.raw] $pairs]; close $fh
catch {exec ngspice -b $script 2>@1} text
if {[catch {dv::device_stress $devices [dv::read_pairs $text $pairs] $limits} rows]} {
    check stress_known 0 "error: $rows"
} else {
    foreach item $expected {
        lassign $item name nodes values worst
        set row [lindex [lmap r $rows { expr {[dict get $r name] eq $name ? $r : [continue]} }] 0]
        set got [lmap q $dv::quantities { dict get $row stress $q }]
        set ok [expr {[llength $got] == 6}]
        foreach g $got v $values { if {![near $g $v]} { set ok 0 } }
        lassign $worst wq wm
        set ok [expr {$ok && [dict get $row worst_q] eq $wq && [near [dict get $row margin] $wm]}]
        check "stress_$name" $ok "got $got, worst [dict get $row worst_q] [dict get $row margin]; want $values, $worst"
    }
    set cap [lindex [lmap r $rows { expr {[dict get $r name] eq "xtop.xc" ? $r : [continue]} }] 0]
    check stress_capacitor [expr {[near [dict get $cap stress v12] 3.3] && ![dict exists $cap margin]}] "xtop.xc: $cap"
}
check pairs_missing [catch {dv::read_pairs [regsub -line {^p3 = .*$} $text ""] $pairs}] "a missing pair was accepted"
check pairs_nan [catch {dv::read_pairs [regsub -line {^p3 = .*$} $text "p3 = nan"] $pairs}] "nan was accepted"
set values [dv::read_pairs $text $pairs]
set one [lindex [dict keys $values] 0]
check device_unresolved [catch {dv::device_stress $devices [dict remove $values $one] $limits}] "a device with an unresolved pair was accepted"
check post_no_run [catch {dv::post $tmp $limits}] "a run folder with no deck was accepted"

# CORNERS
set runs [file join $cases runs]
foreach order {{tt slow_cold} {slow_cold tt}} {
    set tables [dict create]
    foreach c $order { dict set tables $c [dv::read_table [file join $runs spec device_voltages $c device_voltages.tsv]] }
    lassign [dv::combine $tables $limits] worst over
    set tag [join $order _]
    check "worst_$tag" [expr {[dict get $worst xcol.a corner] eq "tt" && [near [dict get $worst xcol.a margin_v] -0.5]
                               && [dict get $worst xcol.b corner] eq "slow_cold" && [near [dict get $worst xcol.b margin_v] -0.9]
                               && ![dict exists $worst xcol.c]}] "worst: $worst"
    set most [dv::worst_over $over]
    set want {{xcol.b vdb vdb slow_cold 2.5 0.9} {xcol.a {vgs vgb} vgs tt 3.5 0.5}}
    set got [lmap item $most { lassign $item n - which q c v - e; list $n $which $q $c $v [format %.3f $e] }]
    set ok [expr {[llength $got] == 2}]
    foreach g $got w $want { lassign $g n which q c v e; lassign $w wn wwhich wq wc wv we; if {$n ne $wn || $which ne $wwhich || $q ne $wq || $c ne $wc || ![near $v $wv] || ![near $e $we]} { set ok 0 } }
    check "over_$tag" $ok "got $got"
}
set tables [dict create]
foreach c {tt fast_hot} { dict set tables $c [dv::read_table [file join $runs spec device_voltages $c device_voltages.tsv]] }
check missing_device [catch {dv::combine $tables $limits}] "a device missing at fast_hot was accepted"
check garbled_table [catch {dv::read_table [file join $runs spec device_voltages garbled device_voltages.tsv]}] "a value with a unit was accepted"
check missing_table [catch {dv::read_table [file join $runs spec device_voltages slow_hot device_voltages.tsv]}] "a missing corner was accepted"

# DOCUMENT
set doc [file join $tmp doc.md]
if {[catch {dv::write_doc $doc $runs {tt slow_cold} $limits "the test cases"} got]} {
    check doc_written 0 "error: $got"
} else {
    set fh [open $doc]; set text [read $fh]; close $fh
    check doc_written [expr {$got eq {2 2} && [string match "*Generated by benches/device_voltages.tcl*" $text]
                             && [string match "*| xcol.a | sg13_hv_nmos | VGS, VGB | VGS | 3.500 | tt | 3 | 0.500 |*" $text]
                             && [string match "*| tt | sg13_hv_nmos | 2 | 3.500 | 1.000 | 2.000 | 3.500 | 2.000 | 0.000 | 2 | 1 | 0 |*" $text]
                             && [string match "*| xcol.c | cap_cmim | xcol.d,0 | 2.800 | slow_cold |*" $text]}] "summary $got"
}
check doc_missing_corner [catch {exec tclsh [file join $root benches device_voltages.tcl] doc $runs [file join $tmp doc2.md] test tt slow_hot}] "the command line passed a missing corner"

# LENGTHS
check microns_known [expr {[dv::microns 0.5u] == 0.5 && [dv::microns 130.00n] == 0.13 && [dv::microns 1e-6] == 1 && [dv::microns -] eq "-"}] "lengths misread"
check microns_garbled [catch {dv::microns 0.5x}] "a length with an unknown unit was accepted"
