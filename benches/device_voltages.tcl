#!/usr/bin/env tclsh
namespace eval dv {
    variable mosfets {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable others {cap_cmim 2 rppd 3 rhigh 3 rsil 3}     ;# kit devices with no stress limit: ports
    variable cards {
        sg13_hv_nmos {sg13g2_moshv_parm.lib sg13g2_hv_nmos_psp}
        sg13_hv_pmos {sg13g2_moshv_parm.lib sg13g2_hv_pmos_psp}
        sg13_lv_nmos {sg13g2_moslv_parm.lib sg13g2_lv_nmos_psp}
        sg13_lv_pmos {sg13g2_moslv_parm.lib sg13g2_lv_pmos_psp}
    }
    variable quantities {vgs vgd vds vgb vdb vsb}
    variable terminals {vgs {g s} vgd {g d} vds {d s} vgb {g b} vdb {d b} vsb {s b}}
    variable corners {tt slow_cold slow_hot fast_hot cross_cold}
}

# NETLIST
# The deck as ngspice reads it: includes followed, continuation lines joined, comments and the
# control block dropped, everything in lower case.
proc dv::read_deck {path} {
    set f [open $path]; set text [read $f]; close $f
    set lines {}
    set control 0
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s\$.*$} $line "" line
        if {!$control && [regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} { set name [file join [file dirname $path] $name] }
            lappend lines {*}[read_deck $name]
            continue
        }
        set line [string tolower $line]
        if {[string match .control* $line]} { set control 1; continue }
        if {[string match .endc* $line]} { set control 0; continue }
        if {$control} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path: a continuation line with nothing before it" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# A line's tokens, with "key = value" closed up to "key=value".
proc dv::tokens {line} {
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {\S+} $line]
}

# Subcircuits by name, and the top level's element lines. A kit device is a leaf: the kit's own
# subcircuits come from .lib and are never read here.
proc dv::split_deck {lines} {
    set subckts [dict create]
    set top {}
    set current ""
    foreach line $lines {
        set line [tokens $line]
        if {[lindex $line 0] eq ".subckt"} {
            set name [lindex $line 1]
            if {$current ne ""} { error "subcircuit $name opens inside $current" }
            set ports {}
            foreach token [lrange $line 2 end] { if {[string first = $token] >= 0} break; lappend ports $token }
            set current $name
            dict set subckts $name [dict create ports $ports body {}]
            continue
        }
        if {[lindex $line 0] eq ".ends"} {
            if {$current eq ""} { error ".ends with no subcircuit open" }
            set current ""
            continue
        }
        if {[string index $line 0] eq "."} continue
        if {$current eq ""} { lappend top $line } else { dict with subckts $current { lappend body $line } }
    }
    if {$current ne ""} { error "subcircuit $current is never closed" }
    return [list $subckts $top]
}

# An instance's nodes and subcircuit: the tokens before its first parameter.
proc dv::instance_parts {line} {
    set head {}
    set params [dict create]
    foreach token $line {
        if {[regexp {^([a-z_]\w*)=(\S+)$} $token -> key value]} { dict set params $key $value; continue }
        if {[dict size $params]} { error "unexpected token '$token' after the parameters: $line" }
        lappend head $token
    }
    if {[llength $head] < 3} { error "an instance with no nodes: $line" }
    return [list [lindex $head 0] [lrange $head 1 end-1] [lindex $head end] $params]
}

# Every device with its terminals as the simulator names them: a subcircuit's own node is
# prefixed with the instance path, a port takes its parent's node, and node 0 stays 0.
proc dv::flatten {lines} {
    variable mosfets
    variable others
    lassign [split_deck $lines] subckts top
    set devices {}
    set stack [list [list "" $top {} 0]]
    while {[llength $stack]} {
        set stack [lassign $stack frame]
        lassign $frame path body map depth
        if {$depth > 20} { error "subcircuits nest deeper than 20 levels at $path" }
        foreach line $body {
            set kind [string index $line 0]
            set name [lindex $line 0]
            set full [expr {$path eq "" ? $name : "$path.$name"}]
            switch -- $kind {
                x {
                    lassign [instance_parts $line] - nodes cell params
                    set nodes [lmap n $nodes { node_name $n $path $map }]
                    if {$cell in $mosfets} {
                        if {[llength $nodes] != 4} { error "$full: $cell takes 4 nodes, given [llength $nodes]" }
                        lappend devices [dict create name $full kind mos cell $cell nodes $nodes params $params]
                    } elseif {[dict exists $others $cell]} {
                        if {[llength $nodes] != [dict get $others $cell]} {
                            error "$full: $cell takes [dict get $others $cell] nodes, given [llength $nodes]"
                        }
                        lappend devices [dict create name $full kind other cell $cell nodes $nodes params $params]
                    } elseif {[dict exists $subckts $cell]} {
                        set ports [dict get $subckts $cell ports]
                        if {[llength $ports] != [llength $nodes]} {
                            error "$full: $cell has [llength $ports] ports, given [llength $nodes] nodes"
                        }
                        set inner [dict create]
                        foreach port $ports node $nodes { dict set inner $port $node }
                        lappend stack [list $full [dict get $subckts $cell body] $inner [expr {$depth + 1}]]
                    } else {
                        error "$full: subcircuit $cell is neither in the netlist nor a known kit device"
                    }
                }
                m {
                    if {[llength $line] < 6} { error "$full: a MOSFET line with fewer than four nodes" }
                    set nodes [lmap n [lrange $line 1 4] { node_name $n $path $map }]
                    lappend devices [dict create name $full kind mos cell [lindex $line 5] nodes $nodes params {}]
                }
                c - r {
                    set nodes [lmap n [lrange $line 1 2] { node_name $n $path $map }]
                    lappend devices [dict create name $full kind wiring cell $kind nodes $nodes params {}]
                }
                default {
                    if {$path ne ""} { error "$full: element kind '$kind' inside a subcircuit is not handled" }
                }
            }
        }
    }
    set order [lsort -dictionary -index 1 [lmap d $devices { list $d [dict get $d name] }]]
    return [lmap item $order { lindex $item 0 }]
}

proc dv::node_name {node path map} {
    if {[dict exists $map $node]} { return [dict get $map $node] }
    if {$node in {0 gnd}} { return 0 }
    if {$path eq ""} { return $node }
    return "$path.$node"
}

# KIT LIMITS
# The model card's VGS_MAX .. VSB_MAX of each device, and the card file's stated maximum
# drain-source voltage. A limit not found is an error.
proc dv::card_limits {dir} {
    variable cards
    variable quantities
    set limits [dict create]
    foreach {cell where} $cards {
        lassign $where file model
        set f [open [file join $dir $file]]; set text [read $f]; close $f
        if {![regexp -nocase {Maximum drain-source voltage:\s*([0-9.]+)} $text -> header]} {
            error "$file states no maximum drain-source voltage"
        }
        set start [string first ".model $model " [string tolower $text]]
        if {$start < 0} { error "$file has no model $model" }
        set end [string first "\n.model" [string tolower $text] [expr {$start + 1}]]
        set card [string range $text $start [expr {$end < 0 ? "end" : $end}]]
        set entry [dict create header_vds $header]
        foreach q $quantities {
            if {![regexp -nocase "\\m${q}_max\\s*=\\s*(\[0-9.eE+-\]+)" $card -> value]} {
                error "$model sets no [string toupper $q]_MAX"
            }
            dict set entry $q [expr {double($value)}]
        }
        dict set limits $cell $entry
    }
    return $limits
}

# STRESS
# Each distinct node pair is asked of ngspice once, as the largest magnitude of its difference
# over every saved point.
proc dv::pairs {devices} {
    set pairs [dict create]
    foreach device $devices {
        foreach {key a b} [device_pairs $device] {
            if {$a eq $b} continue
            set pair [lsort [list $a $b]]
            if {![dict exists $pairs $pair]} { dict set pairs $pair "p[dict size $pairs]" }
        }
    }
    return $pairs
}

# A MOSFET's six differences, or a kit capacitor's or resistor's from its first node to each
# other. Wiring capacitors are not asked for.
proc dv::device_pairs {device} {
    variable terminals
    set nodes [dict get $device nodes]
    set out {}
    switch -- [dict get $device kind] {
        mos {
            lassign $nodes d g s b
            foreach {q ends} $terminals {
                lassign $ends x y
                lappend out $q [set $x] [set $y]
            }
        }
        other {
            set index 1
            foreach node [lrange $nodes 1 end] { lappend out "v1[incr index]" [lindex $nodes 0] $node }
        }
    }
    return $out
}

# ngspice in batch mode exits non-zero on a deck that runs no analysis, so the script quits on its
# own. A vector it could not make shows as a missing value.
proc dv::control_script {raw pairs} {
    set text "* device voltages: the largest terminal differences\n.control\nload $raw\n"
    dict for {pair key} $pairs {
        lassign $pair a b
        set expr [expr {$b eq "0" ? "v($a)" : ($a eq "0" ? "v($b)" : "v($a) - v($b)")}]
        append text "let $key = vecmax(abs($expr))\nprint $key\n"
    }
    append text "quit 0\n.endc\n.end\n"
    return $text
}

# ngspice prints "name = value"; every pair must come back as a number.
proc dv::read_pairs {text pairs} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(p\d+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$key is not a number: '$value'"
            }
            dict set found $key [expr {double($value)}]
        }
    }
    set values [dict create]
    dict for {pair key} $pairs {
        if {![dict exists $found $key]} { error "no value for [join $pair { - }] ($key)" }
        dict set values $pair [dict get $found $key]
    }
    return $values
}

# Each device's six largest differences, its worst margin against its card and its VDS margin to
# the card file's stated maximum. A device whose pair has no value is an error.
proc dv::device_stress {devices values limits} {
    set rows {}
    foreach device $devices {
        if {[dict get $device kind] eq "wiring"} continue
        set cell [dict get $device cell]
        set row [dict create name [dict get $device name] cell $cell nodes [dict get $device nodes] \
                     w [dict_or [dict get $device params] w -] l [dict_or [dict get $device params] l -]]
        set stress [dict create]
        foreach {q a b} [device_pairs $device] {
            if {$a eq $b} { set v 0.0 } else {
                set pair [lsort [list $a $b]]
                if {![dict exists $values $pair]} { error "[dict get $device name]: no value for $a - $b" }
                set v [dict get $values $pair]
            }
            dict set stress $q $v
        }
        dict set row stress $stress
        if {[dict get $device kind] eq "mos"} {
            if {![dict exists $limits $cell]} { error "[dict get $device name]: no limits for $cell" }
            set card [dict get $limits $cell]
            set worst ""
            dict for {q v} $stress {
                set margin [expr {[dict get $card $q] - $v}]
                if {$worst eq "" || $margin < [lindex $worst 1]} { set worst [list $q $margin] }
            }
            dict set row worst_q [lindex $worst 0]
            dict set row margin [lindex $worst 1]
            dict set row header_margin [expr {[dict get $card header_vds] - [dict get $stress vds]}]
        }
        lappend rows $row
    }
    return $rows
}

# A SPICE length (0.5u, 130.00n, 1e-6) in um, or a dash as it came.
proc dv::microns {value} {
    if {$value eq "-"} { return - }
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[munpf])?m?$} $value -> number unit]} { error "length '$value' is not a number" }
    if {![string is double -strict $number]} { error "length '$value' is not a number" }
    set scale [dict get {"" 1e6 meg 1e12 m 1e3 u 1.0 n 1e-3 p 1e-6 f 1e-9} [string tolower $unit]]
    return [format %g [expr {$number * $scale}]]
}

proc dv::dict_or {d key default} { expr {[dict exists $d $key] ? [dict get $d $key] : $default} }

# RUN TABLE
# One line a device: name, cell, nodes, w, l, the six differences, the worst quantity and its
# margin. A capacitor or resistor has its largest difference in the vds column and dashes elsewhere.
proc dv::write_table {path corner rows} {
    variable quantities
    set f [open $path w]
    puts $f [join [list corner device cell nodes w l {*}$quantities worst margin_v] \t]
    foreach row $rows {
        set stress [dict get $row stress]
        if {[dict exists $row margin]} {
            set values [lmap q $quantities { format %.4f [dict get $stress $q] }]
            lappend values [dict get $row worst_q] [format %.4f [dict get $row margin]]
        } else {
            set values [lmap q $quantities { expr {$q eq "vds" ? [format %.4f [tcl::mathfunc::max {*}[dict values $stress]]] : "-"} }]
            lappend values - -
        }
        puts $f [join [list $corner [dict get $row name] [dict get $row cell] [join [dict get $row nodes] ,] \
                           [dict get $row w] [dict get $row l] {*}$values] \t]
    }
    close $f
}

proc dv::read_table {path} {
    variable quantities
    if {![file exists $path]} { error "no device table $path" }
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set head [split [lindex $lines 0] \t]
    if {$head ne [list corner device cell nodes w l {*}$quantities worst margin_v]} { error "$path: unexpected header" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $head]} { error "$path: garbled line '$line'" }
        set row [dict create]
        foreach key $head value $fields { dict set row $key $value }
        if {[dict get $row margin_v] ne "-"} {
            foreach key [list {*}$quantities margin_v] {
                if {![string is double -strict [dict get $row $key]]} { error "$path: $key of [dict get $row device] is not a number" }
            }
        }
        lappend rows $row
    }
    if {![llength $rows]} { error "$path: no devices" }
    return $rows
}

# CORNERS
# Per MOSFET, the corner and quantity of its smallest margin over every corner, and every
# quantity over its card's limit at any corner. A MOSFET missing at a corner is an error.
proc dv::combine {tables limits} {
    variable quantities
    set names {}
    dict for {corner rows} $tables {
        set here [lsort [lmap row $rows { expr {[dict get $row margin_v] eq "-" ? [continue] : [dict get $row device]} }]]
        if {$names eq ""} { set names $here; set first $corner } elseif {$here ne $names} {
            set missing [concat [lmap n $names { expr {$n in $here ? [continue] : $n} }] [lmap n $here { expr {$n in $names ? [continue] : $n} }]]
            error "the MOSFETs at $corner differ from those at $first: [join [lrange $missing 0 4] {, }]"
        }
    }
    set worst [dict create]
    set over {}
    dict for {corner rows} $tables {
        foreach row $rows {
            if {[dict get $row margin_v] eq "-"} continue
            set name [dict get $row device]
            set margin [dict get $row margin_v]
            if {![dict exists $worst $name] || $margin < [dict get $worst $name margin_v]} {
                dict set worst $name [dict merge $row [dict create corner $corner]]
            }
            set card [dict get $limits [dict get $row cell]]
            foreach q $quantities {
                set v [dict get $row $q]
                if {$v > [dict get $card $q]} {
                    lappend over [list $name [dict get $row cell] $q $corner $v [dict get $card $q]]
                }
            }
        }
    }
    return [list $worst $over]
}

# One line a device over a limit: the quantities over at any corner, and its largest excess with
# its quantity, corner, value and limit.
proc dv::worst_over {over} {
    variable quantities
    set most [dict create]
    set which [dict create]
    foreach item $over {
        lassign $item name cell q corner v limit
        set excess [expr {$v - $limit}]
        if {![dict exists $which $name] || $q ni [dict get $which $name]} { dict lappend which $name $q }
        if {![dict exists $most $name] || $excess > [lindex [dict get $most $name] end]} {
            dict set most $name [list $name $cell $q $corner $v $limit $excess]
        }
    }
    set out {}
    dict for {name item} $most {
        set over_q [lmap q $quantities { expr {$q in [dict get $which $name] ? $q : [continue]} }]
        lappend out [linsert $item 2 $over_q]
    }
    return [lsort -real -decreasing -index end $out]
}

# DOCUMENT
proc dv::write_doc {out run_dir corners limits source} {
    variable quantities
    set tables [dict create]
    foreach corner $corners {
        dict set tables $corner [read_table [file join $run_dir spec device_voltages $corner device_voltages.tsv]]
    }
    lassign [combine $tables $limits] worst over
    set most [lmap item [worst_over $over] { expr {[string match xcol.* [lindex $item 0]] ? $item : [continue]} }]
    set f [open $out w]
    puts $f "# Device voltages\n"
    puts $f "Generated by benches/device_voltages.tcl (make device-voltages) from $source. Do not edit.\n"
    puts $f "Every MOSFET of the column is simulated through a calibration and the column bench's rows"
    puts $f "(12 us, the trim logic in d_cosim), with the readout core extracted and the other blocks as"
    puts $f "schematics. Each device's largest |VGS|, |VGD|, |VDS|, |VGB|, |VDB| and |VSB| over every saved"
    puts $f "point is compared with its model card's limits. The margin is the limit less the largest"
    puts $f "difference, so a negative margin is a device over its card. Corners: [join $corners {, }].\n"
    puts $f "## Limits\n"
    puts $f "| Device | VGS (V) | VGD (V) | VDS (V) | VGB (V) | VDB (V) | VSB (V) | Card file's stated VDS maximum (V) |"
    puts $f "|---|---|---|---|---|---|---|---|"
    dict for {cell card} $limits {
        puts $f "| $cell | [join [lmap q [list {*}$quantities header_vds] { format %g [dict get $card $q] }] { | }] |"
    }
    puts $f "\n## Largest differences by corner\n"
    puts $f "The largest of each difference over the column's MOSFETs of each kind, in volts, and the"
    puts $f "number of those MOSFETs over a limit of their card: any limit, one of VGS, VGD, VDS and VGB,"
    puts $f "and the card file's stated maximum drain-source voltage.\n"
    puts $f "| Corner | Cell | Devices | [join [lmap q $quantities { string toupper $q }] { | }] | Over a limit | Over on VGS, VGD, VDS or VGB | VDS over the stated maximum |"
    puts $f "|[string repeat ---| 12]"
    dict for {corner rows} $tables {
        set groups [dict create]
        foreach row $rows {
            if {[dict get $row margin_v] eq "-" || ![string match xcol.* [dict get $row device]]} continue
            dict lappend groups [dict get $row cell] $row
        }
        foreach cell [lsort [dict keys $groups]] {
            set group [dict get $groups $cell]
            set top [lmap q $quantities { format %.3f [tcl::mathfunc::max {*}[lmap r $group { dict get $r $q }]] }]
            set card [dict get $limits $cell]
            set count [llength [lmap r $group { expr {[dict get $r margin_v] < 0 ? 1 : [continue]} }]]
            set terminal 0
            set stated 0
            foreach r $group {
                if {[llength [lmap q {vgs vgd vds vgb} { expr {[dict get $r $q] > [dict get $card $q] ? 1 : [continue]} }]]} { incr terminal }
                if {[dict get $r vds] > [dict get $card header_vds]} { incr stated }
            }
            puts $f "| $corner | $cell | [llength $group] | [join $top { | }] | $count | $terminal | $stated |"
        }
    }
    puts $f "\n## Over a limit\n"
    if {![llength $most]} {
        puts $f "No device exceeds its card's limits at any corner.\n"
    } else {
        puts $f "Each device over its card's limits at any corner, with the quantities over and its largest"
        puts $f "excess.\n"
        puts $f "| Device | Cell | Over | Largest excess in | Value (V) | Corner | Limit (V) | Excess (V) |"
        puts $f "|---|---|---|---|---|---|---|---|"
        foreach item $most {
            lassign $item name cell which q corner v limit excess
            puts $f [format "| %s | %s | %s | %s | %.3f | %s | %g | %.3f |" $name $cell [string toupper [join $which {, }]] \
                         [string toupper $q] $v $corner $limit $excess]
        }
        puts $f ""
    }
    set order [lsort -real -index 1 [lmap {name row} $worst { list $name [dict get $row margin_v] }]]
    set column [lmap item $order { expr {[string match xcol.* [lindex $item 0]] ? [lindex $item 0] : [continue]} }]
    set bench [lmap item $order { expr {[string match xcol.* [lindex $item 0]] ? [continue] : [lindex $item 0]} }]
    puts $f "## Worst margin of every MOSFET of the column\n"
    puts $f "Terminals are given as drain, gate, source and body nets, and each difference is the largest"
    puts $f "magnitude over the corners, in volts. The worst is the quantity and corner of the smallest"
    puts $f "margin. The last column is the card file's stated maximum drain-source voltage less the"
    puts $f "largest |VDS|.\n"
    margin_table $f $column $worst $tables $limits
    if {[llength $bench]} {
        puts $f "\n## Bench devices\n"
        puts $f "These belong to the testbench, not the column: the logic's output buffers (the kit's"
        puts $f "sg13g2_buf_2 on vdd_lo) and the copy of the transfer gate that sets the photogate hold's level.\n"
        margin_table $f $bench $worst $tables $limits
    }
    puts $f "\n## Other devices\n"
    puts $f "MIM capacitors and resistors carry no stress limit in their cards. Their largest difference"
    puts $f "between terminals over the corners is listed for reference, and the extracted core's wiring"
    puts $f "capacitors are left out.\n"
    puts $f "| Device | Cell | Terminals | Largest (V) | Corner |"
    puts $f "|---|---|---|---|---|"
    set others [dict create]
    dict for {corner rows} $tables {
        foreach row $rows {
            if {[dict get $row margin_v] ne "-" || [dict get $row cell] in {c r}} continue
            set top [dict get $row vds]
            if {![string is double -strict $top]} { error "the difference of [dict get $row device] is not a number" }
            set name [dict get $row device]
            if {![dict exists $others $name] || $top > [lindex [dict get $others $name] 2]} {
                dict set others $name [list [dict get $row cell] [dict get $row nodes] $top $corner]
            }
        }
    }
    dict for {name item} $others {
        lassign $item cell nodes top corner
        puts $f [format "| %s | %s | %s | %.3f | %s |" $name $cell $nodes $top $corner]
    }
    close $f
    return [list [dict size $worst] [llength $most]]
}

# Each quantity's largest value over the corners, then the worst margin with its quantity and corner.
proc dv::margin_table {f names worst tables limits} {
    variable quantities
    puts $f "| Device | Cell | W/L (um) | Terminals | [join [lmap q $quantities { string toupper $q }] { | }] | Worst | Corner | Margin (V) | VDS to the stated maximum (V) |"
    puts $f "|[string repeat ---| 14]"
    foreach name $names {
        set row [dict get $worst $name]
        set card [dict get $limits [dict get $row cell]]
        set top [dict create]
        foreach q $quantities { dict set top $q 0.0 }
        dict for {corner rows} $tables {
            foreach r $rows {
                if {[dict get $r device] ne $name} continue
                foreach q $quantities { dict set top $q [expr {max([dict get $top $q], [dict get $r $q])}] }
            }
        }
        puts $f [format "| %s | %s | %s/%s | %s | %s | %s | %s | %.3f | %.3f |" $name [dict get $row cell] \
                     [microns [dict get $row w]] [microns [dict get $row l]] [dict get $row nodes] \
                     [join [lmap q $quantities { format %.3f [dict get $top $q] }] { | }] \
                     [string toupper [dict get $row worst]] [dict get $row corner] \
                     [dict get $row margin_v] [expr {[dict get $card header_vds] - [dict get $top vds]}]]
    }
}

# POST
# After the deck: flatten its netlist, ask ngspice for every pair, write the device table and
# print the run's summary.
proc dv::post {dir limits} {
    set devices [flatten [read_deck [file join $dir run.sp]]]
    if {![llength $devices]} { error "no devices in [file join $dir run.sp]" }
    set raw [file join $dir device_voltages.raw]
    if {![file exists $raw]} { error "no waveforms: $raw" }
    set pairs [pairs $devices]
    set script [file join $dir device_voltages.ctl]
    set f [open $script w]; puts -nonewline $f [control_script $raw $pairs]; close $f
    if {[catch {exec ngspice -b $script 2>@1} text]} { error "ngspice on $script failed: [string range $text end-400 end]" }
    set f [open [file join $dir device_voltages.ctl.log] w]; puts -nonewline $f $text; close $f
    set rows [device_stress $devices [read_pairs $text $pairs] $limits]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "-"}]
    write_table [file join $dir device_voltages.tsv] $corner $rows
    set column [lmap row $rows { expr {[dict exists $row margin] && [string match xcol.* [dict get $row name]] ? $row : [continue]} }]
    set worst [lindex [lsort -real -index 1 [lmap row $column { list [dict get $row name] [dict get $row margin] }]] 0]
    set over [llength [lmap row $column { expr {[dict get $row margin] < 0 ? 1 : [continue]} }]]
    return [dict create column_mosfets [llength $column] column_over_card $over worst_margin_v [lindex $worst 1]]
}

if {[info exists argv0] && [info script] eq $argv0} {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {[catch {
        set limits [dv::card_limits $kit]
        if {[lindex $argv 0] eq "doc"} {
            if {[llength $argv] < 4} { error "usage: device_voltages.tcl doc RUN_DIR OUT.md SOURCE \[CORNER ...\]" }
            set corners [expr {[llength $argv] > 4 ? [lrange $argv 4 end] : $dv::corners}]
            lassign [dv::write_doc [lindex $argv 2] [lindex $argv 1] $corners $limits [lindex $argv 3]] count over
            puts "[lindex $argv 2]: $count MOSFETs, $over of the column over a limit"
        } else {
            if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
            dict for {k v} [dv::post $env(SIGNOFF_DIR) $limits] { puts "$k = $v" }
        }
    } err]} { puts stderr "device_voltages: $err"; exit 1 }
}
