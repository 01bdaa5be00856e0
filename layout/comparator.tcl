drc off
set out build/layout
file mkdir $out/comparator_cells
addpath $out/comparator_cells
load comparator

# DEVICE KINDS
# device, finger width, length, fingers, guard ring, gate contacts at both ends
array set kind {
    pair   {sg13_hv_nmos 6    2    2 0 0}
    tail   {sg13_hv_nmos 8    2    2 0 0}
    stail  {sg13_hv_nmos 4    2    2 0 0}
    latch  {sg13_hv_nmos 4    1    1 0 0}
    cross  {sg13_hv_nmos 4    0.6  1 0 0}
    sw_n   {sg13_hv_nmos 2    0.6  1 0 0}
    diode  {sg13_hv_nmos 2    2    1 0 0}
    samp   {sg13_hv_nmos 0.5  2    1 0 0}
    gate_n {sg13_hv_nmos 1    0.6  1 0 0}
    swap   {sg13_hv_pmos 4    0.5  1 1 1}
    load_p {sg13_hv_pmos 2    0.5  1 1 1}
    gate_p {sg13_hv_pmos 1    0.5  1 1 1}
    mir_d  {sg13_hv_pmos 2    2    1 1 1}
    mir_o  {sg13_hv_pmos 4    2    2 1 1}
    lv_n   {sg13_lv_nmos 0.5  0.13 1 1 1}
    lv_p   {sg13_lv_pmos 0.5  0.13 1 1 1}
}

# GRID
set track_pitch 0.8
set track_w 0.3
set stub_w 0.2
set via_w 0.26
set spine_w 0.3
set centre 22.0

proc snap {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {w 0}} {
    if {$w == 0} { set w $::via_w }
    rect $layer [expr {$x - $w / 2}] [expr {$y - $w / 2}] [expr {$x + $w / 2}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc stack {x y layers} { foreach layer $layers { via $layer $x $y 0.8 } }

# GENERATED CELLS
# Each kind is generated once and read back from its .mag (5 nm units) for its terminals: the
# diffusion contacts in x order, the gate contacts and the guard ring's lower left corner.
proc mag_rects {file} {
    set rects {}
    set layer ""
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    return $rects
}

proc rects_of {rects layers} {
    set all {}
    foreach layer $layers { if {[dict exists $rects $layer]} { lappend all {*}[dict get $rects $layer] } }
    return $all
}

proc generate {key device args} {
    global out
    load scratch
    box values 0 0 0 0
    magic::gencell sg13g2::$device cmp_$key {*}$args
    set name [instance list celldef cmp_$key]
    load $name
    save $out/comparator_cells/$name
    load comparator
    return $name
}

proc cell_of {k} {
    global kind cells out
    if {[info exists cells($k)]} { return $cells($k) }
    lassign $kind($k) dev w l nf guard botc
    set extra [expr {[string match sg13_lv* $dev] ? {viasrc 0 viadrn 0} : {}}]
    set name [generate $k $dev w $w l $l nf $nf topc 1 botc $botc guard $guard {*}$extra]
    set rects [mag_rects $out/comparator_cells/$name.mag]
    set sd {}
    foreach r [rects_of $rects {hvndiffc hvpdiffc ndiffc pdiffc}] {
        lassign $r x1 y1 x2 y2
        lappend sd [list [expr {($x1 + $x2) / 2}] $y1 $y2]
    }
    set gates {}
    set pads {}
    foreach r [rects_of $rects polycont] {
        lassign $r x1 y1 x2 y2
        if {$y1 < 0} { lappend pads [list [expr {($x1 + $x2) / 2}] $y1 $y2]; continue }
        lappend gates [list [expr {($x1 + $x2) / 2}] $y2]
    }
    set ring {}
    set ring_rects [rects_of $rects {hvnsubdiffcont nsubdiffcont psubdiffcont hvpsubdiffcont}]
    if {$ring_rects ne ""} {
        lassign [lindex [lsort -real -index 0 $ring_rects] 0] x1 y1 x2 y2
        set ring [list [expr {($x1 + $x2) / 2}] [tcl::mathfunc::min {*}[lmap r $ring_rects {lindex $r 1}]]]
    }
    set all {}
    foreach {layer rs} $rects { lappend all {*}$rs }
    set bbox [list [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]] \
        [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]] \
        [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]]
    set cells($k) [dict create name $name sd [lsort -real -index 0 $sd] \
        gates [lsort -real -index 0 $gates] pads $pads ring $ring bbox $bbox]
    return $cells($k)
}

# DEVICE
# A device: kind, the nets of its diffusion contacts from the left (repeated over the fingers),
# its gate and its guard ring. S/D stubs go down to the channel below the row, gates up to the
# channel above, the ring down from its lower left corner.
proc place {inst k nets gate well x y} {
    global stubs
    set c [cell_of $k]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell [dict get $c name] child 0 0
    identify $inst
    # A pmos has gate contacts at both ends, since the generator keeps pSD far enough around its
    # gates only on a contacted end. Its S/D leave on Metal3 over the lower gate pads.
    set thin [string match sg13_lv* [lindex $::kind($k) 0]]
    set i 0
    set exit [expr {$y + [lindex [dict get $c bbox] 1] - 0.35}]
    foreach t [dict get $c sd] {
        lassign $t tx ty ty2
        set net [lindex $nets [expr {$i % [llength $nets]}]]
        set sx [expr {$x + $tx}]
        if {$thin} {
            # A thin-oxide device's gate pads sit 0.1 um from its contacts' full Metal2, which
            # is left out: one 0.2 um via at the contact's middle leaves on Metal2 past the ring.
            set vy [expr {$y + ($ty + $ty2) / 2}]
            set side [expr {$tx < 0 ? -1 : 1}]
            via via1 $sx $vy 0.2
            set sx [expr {$sx + $side * 1.3}]
            hwire metal2 $vy [expr {$sx - $side * 1.45}] [expr {$sx + $side * 0.2}] 0.2
            via via2 $sx $vy
            vwire metal3 $sx [expr {$vy + 0.2}] [expr {$exit - 0.2}] $::stub_w
            via via2 $sx $exit
            lappend stubs(down) [list $net $sx [expr {$exit + 0.2}]]
        } elseif {[dict get $c pads] ne ""} {
            set vy [expr {$y + $ty + 0.3}]
            # short contact: via at its middle, Metal2 tab outwards for Metal2's least area
            if {$ty2 - $ty < 1.0} {
                set vy [expr {$y + ($ty + $ty2) / 2}]
                set side [expr {$tx < 0 ? -1 : 1}]
                rect metal2 [expr {$sx - $side * 0.13}] [expr {$vy - 0.15}] [expr {$sx + $side * 0.45}] [expr {$vy + 0.15}]
            }
            via via2 $sx $vy
            vwire metal3 $sx [expr {$vy + 0.2}] [expr {$exit - 0.2}] $::stub_w
            via via2 $sx $exit
            lappend stubs(down) [list $net $sx [expr {$exit + 0.2}]]
        } else {
            lappend stubs(down) [list $net $sx [expr {$y + $ty}]]
        }
        incr i
    }
    foreach t [dict get $c gates] {
        lassign $t tx ty
        lappend stubs(up) [list $gate [expr {$x + $tx}] [expr {$y + $ty + 0.025}]]
    }
    foreach t [dict get $c pads] {
        lassign $t tx y1 y2
        rect metal2 [expr {$x + $tx - 0.115}] [expr {$y + $y1 - 0.5}] [expr {$x + $tx + 0.115}] [expr {$y + $y2}]
    }
    if {$well ne ""} {
        lassign [dict get $c ring] rx ry
        set bx [expr {$x + $rx}]
        set by [expr {$y + $ry}]
        vwire metal1 $bx [expr {$by + 0.03}] [expr {$by - 0.7}] 0.26
        via via1 $bx [expr {$by - 0.42}]
        lappend stubs(down) [list $well $bx [expr {$by - 0.22}]]
    }
}

# SPINES
# Every net that leaves its row runs on a Metal4 spine left of the rows. Each matched pair sits
# between two static lines, and clk is kept away from them: beside ob, its rise lifted ob
# through 5 fF and the latch went one way for any input within 5 mV.
set spine_order {sw inp pos neg inn sw_b vbn vdd pa pb vss nb xa xb nl pd oa ob cal_done vdd_lo cal_b - clk cs ps ia sa q qb rb ib}
set spines {}
proc spine_x {net} {
    set i [lsearch $::spine_order $net]
    if {$i < 0} { error "net $net has no spine" }
    expr {-2.0 - ([llength $::spine_order] - 1 - $i) * $::track_pitch}
}

# CHANNELS
# Tracks on Metal3 in the order given, from the row outwards, each joined to its spine and run
# to the channel's far end, so the two nets of a pair have tracks of one length. A supply with
# no stub in the channel is a shield. A net named with a leading '.' stays in its channel and
# has no spine.
proc channel {dir y0 order} {
    global stubs track_pitch track_w stub_w spines
    set sign [expr {$dir eq "up" ? 1 : -1}]
    foreach s $stubs($dir) {
        if {[lindex $s 0] ni $order} { error "[lindex $s 0] has no track $dir of $y0" }
    }
    set far [tcl::mathfunc::max {*}[lmap s $stubs($dir) {lindex $s 1}]]
    set i -1
    foreach net $order {
        incr i
        if {$net eq ""} continue
        set ty [expr {$y0 + $sign * $i * $track_pitch}]
        set local [expr {[string index $net 0] eq "."}]
        set xs [expr {$local ? {} : [list [spine_x $net] $far]}]
        foreach s $stubs($dir) {
            lassign $s n x y
            if {$n ne $net} continue
            vwire metal2 $x $y [expr {$ty + $sign * 0.2}] $stub_w
            via via2 $x $ty
            lappend xs $x
        }
        if {[llength $xs] < 2} { error "track $net $dir of $y0 joins nothing" }
        hwire metal3 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $track_w
        if {!$local} {
            via via3 [spine_x $net] $ty
            dict lappend spines $net $ty
        }
    }
    set stubs($dir) {}
    expr {$y0 + $sign * ($i) * $track_pitch}
}

# ROWS
# A row of {instance kind nets gate well} from the left, spaced by gap; {- space} leaves room.
# A matched row is centred on the block's centre line.
proc row_width {devices gap} {
    set w 0
    foreach d $devices {
        lassign $d inst k
        if {$inst eq "-"} { set w [expr {$w + $k}]; continue }
        lassign [dict get [cell_of $k] bbox] x1 y1 x2 y2
        set w [expr {$w + $x2 - $x1 + $gap}]
    }
    expr {$w - $gap}
}

proc build_row {y_free devices gap ptap down up {centred 0}} {
    global track_pitch
    set x [expr {$centred ? $::centre - [row_width $devices $gap] / 2 : 0.0}]
    set x_left $x
    set bottom 0
    set top 0
    foreach d $devices {
        lassign $d inst k
        if {$inst eq "-"} continue
        lassign [dict get [cell_of $k] bbox] x1 y1 x2 y2
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
    }
    set y [expr {$y_free + 2.2 + [llength $down] * $track_pitch}]
    foreach d $devices {
        lassign $d inst k nets gate well
        if {$inst eq "-"} { set x [expr {$x + $k}]; continue }
        lassign [dict get [cell_of $k] bbox] x1 y1 x2 y2
        place $inst $k $nets $gate $well [expr {$x - $x1}] [expr {$y - $bottom}]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    set y_top [expr {$y - $bottom + $top}]

    # substrate ties under an nmos row, joined to vss at its spine
    if {$ptap} {
        set yp [expr {$y - 1.0}]
        set x_right [expr {$x - $gap}]
        rect hvpsd $x_left [expr {$yp - 0.32}] $x_right [expr {$yp + 0.32}]
        rect hvpsc [expr {$x_left + 0.2}] [expr {$yp - 0.17}] [expr {$x_right - 0.2}] [expr {$yp + 0.17}]
        hwire metal1 $yp [expr {[spine_x vss] - 0.3}] [expr {$x_left + 0.6}] 0.34
        foreach layer {via1 via2 via3} { via $layer [spine_x vss] $yp 0.4 }
        dict lappend ::spines vss $yp
    }
    channel down [expr {$y - 1.7}] $down
    expr {[channel up [expr {$y_top + 1.0}] $up] + 3.0}
}

set stubs(down) {}
set stubs(up) {}

# BIAS BRANCH AND TAILS
# vss runs between vbn and cal_b. Side by side they shared 3.2 fF, and cal_b's step at cal_done
# moved vbn by about 4 mV, which its 0.5 us filter still held when the holds opened: 1.8 mV of
# pedestal between the two samples.
set y_free [build_row 0.0 {
    {XR samp {.nr vss} vbn ""} {XRS sw_n {pd .nr} cal_b ""} {XND diode {nb vss} nb ""}
    {XNO gate_n {nb vss} cal_done ""} {XNL diode {nl vss} nl ""} {XNK gate_n {nl vss} cal_done ""}
    {XAT tail {ps vss} nb ""} {XST stail {.tl vss} nl ""} {XMT sw_n {cs .tl} clk ""}
} 0.6 1 {.nr .tl vss nb nl ps pd cs} {vbn vss cal_b nb cal_done nl clk}]

# PREAMPLIFIER PAIR
# A common-centroid quad, each side two halves on a diagonal, with a dummy (all on vss) at each
# end of both rows. Every channel that faces another row's clk or inputs ends in a supply: the
# clock's track beside inn made the two swap states differ by 0.29 mV.
set y_free [build_row $y_free {
    {XDA1 pair {vss vss} vss ""} {XA1a pair {pa ps} pos ""} {XA2a pair {pb ps} neg ""} {XDA2 pair {vss vss} vss ""}
} 0.6 1 {pa ps pb vss} {pos neg vss} 1]
set y_free [build_row $y_free {
    {XDA3 pair {vss vss} vss ""} {XA2b pair {pb ps} neg ""} {XA1b pair {pa ps} pos ""} {XDA4 pair {vss vss} vss ""}
} 0.6 1 {pa ps pb vss} {pos neg vss} 1]

# LATCH
set y_free [build_row $y_free {
    {XM3 cross {oa xa} ob ""} {XM1 latch {xa cs} pb ""} {XM2 latch {cs xb} pa ""} {XM4 cross {xb ob} oa ""}
} 0.6 1 {xa oa cs ob xb} {pb ob oa pa vss} 1]
set y_free [build_row $y_free {
    {XP1 gate_p {oa vdd} clk vdd} {XP3 gate_p {xa vdd} clk vdd} {XM5 load_p {oa vdd} ob vdd}
    {XM6 load_p {vdd ob} oa vdd} {XP4 gate_p {vdd xb} clk vdd} {XP2 gate_p {vdd ob} clk vdd}
} 0 0 {vdd xa oa vdd ob xb vdd} {oa vdd ob vdd {} clk vdd} 1]

# SWAP SWITCHES
# inp on the left, inn on the right: the straight pair on the outside and the crossed pair inside,
# so each state is the mirror of itself.
set y_free [build_row $y_free {
    {XS1 swap {inp pos} sw vdd} {XS3 swap {inp neg} sw_b vdd} {XS4 swap {pos inn} sw_b vdd} {XS2 swap {neg inn} sw vdd}
} 0 0 {inp pos neg inn vdd} {sw sw_b} 1]

# BIAS MIRRORS, BUFFERS AND SR LATCH
# The cal_done inverter is thin oxide on vdd_lo, kept 3 um or more from the thick-oxide devices.
set y_free [build_row $y_free {
    {XPD mir_d {pd vdd} pd vdd} {XPM mir_o {nb vdd} pd vdd} {XPL mir_o {nl vdd} pd vdd}
    {XBA1P gate_p {ia vdd} oa vdd} {XBB1P gate_p {vdd ib} ob vdd}
    {XBA2P gate_p {sa vdd} ia vdd} {XN1P1 gate_p {q vdd} sa vdd}
    {XN1P2 gate_p {vdd q} qb vdd} {XN2P2 gate_p {qb vdd} q vdd} {XN2P1 gate_p {vdd qb} rb vdd}
    {XBB2P gate_p {vdd rb} ib vdd}
    {- 3.5} {XIP lv_p {cal_b vdd_lo} cal_done vdd_lo} {- 3.0} {XIN lv_n {cal_b vss} cal_done vss}
} 0 0 {pd nb nl ia sa q qb rb ib cal_b vdd vdd_lo vss} {oa {} ob {} pd ia sa qb q rb ib cal_done}]
set y_free [build_row $y_free {
    {XBA1N gate_n {ia vss} oa ""} {XBB1N gate_n {vss ib} ob ""}
    {XBA2N gate_n {sa vss} ia ""} {XN1N2 gate_n {vss .n1} sa ""}
    {XN1N1 gate_n {.n1 q} qb ""} {XN2N1 gate_n {qb .n2} q ""} {XN2N2 gate_n {.n2 vss} rb ""}
    {XBB2N gate_n {vss rb} ib ""}
} 0.6 1 {ia sa .n1 q qb .n2 rb ib vss} {oa {} ob {} ia sa qb q rb ib}]

# LOADS AND CAPACITORS
# Above the rows, on the centre line: the load bars D A B B A D (each load two 48 um bars in
# series, joined at the top, so both loads share a centroid), a 100 fF MIM on each side, and
# the bias MIM to the right. Their terminals come down on Metal2 to Metal3 lines that run left
# to the spines.
set lines {vss pa vdd pb nb}
set line_y0 [expr {$y_free + 0.5}]
foreach net $lines { set line_y($net) [expr {$line_y0 + [lsearch $lines $net] * $track_pitch}] }
set line_xs {}
proc drop {net x y} {
    global line_y line_xs
    vwire metal2 $x [expr {$line_y($net) - 0.2}] $y $::stub_w
    via via2 $x $line_y($net)
    dict lappend line_xs $net $x
}

set bar_pitch 1.5
set bar_cell [generate bar rppd w 0.5 l 48 bar 0 guard 0]
set bar_rects [mag_rects $out/comparator_cells/$bar_cell.mag]
set bar_end [tcl::mathfunc::max {*}[lmap r [rects_of $bar_rects polycont] {expr {([lindex $r 1] + [lindex $r 3]) / 2}}]]
set bar_base [expr {$line_y0 + [llength $lines] * $track_pitch + 1.5}]
set bar_y [expr {$bar_base + $bar_end}]
set bar_top [expr {$bar_y + $bar_end}]
set bars {vss vdd pb vdd pa vss}
set names {XRD1 XRA1 XRB1 XRB2 XRA2 XRD2}
for {set i 0} {$i < 6} {incr i} {
    set bx($i) [expr {$centre + ($i - 2.5) * $bar_pitch}]
    box values [snap $bx($i)] [snap $bar_y] [snap $bx($i)] [snap $bar_y]
    getcell $bar_cell child 0 0
    identify [lindex $names $i]
    drop [lindex $bars $i] $bx($i) $bar_base
}
# dummies shorted over their own length, B joined on Metal2, A on Metal3 over B's ends
foreach i {0 5} { vwire metal2 $bx($i) $bar_base $bar_top 0.3 }
hwire metal2 $bar_top $bx(2) $bx(3) 0.3
foreach i {1 4} {
    rect metal2 [expr {$bx($i) - 0.18}] [expr {$bar_top - 0.3}] [expr {$bx($i) + 0.18}] [expr {$bar_top + 0.2}]
    via via2 $bx($i) $bar_top
}
hwire metal3 $bar_top [expr {$bx(1) - 0.15}] [expr {$bx(4) + 0.15}] 0.3

set mim_side 8.2
set mim_cell [generate mim cap_cmim w $mim_side l $mim_side]
set bias_side 11.6
set bias_cell [generate bias_mim cap_cmim w $bias_side l $bias_side]

# A MIM with its stacks on one side (side -1 left, +1 right): the top plate leaves on
# TopMetal1, the bottom plate on Metal5, each to a stack down to Metal2 and then to its line.
proc mim {inst cell s cx side top} {
    global line_y0 lines track_pitch
    set half [expr {$s / 2 + 0.6}]
    set cy [expr {$line_y0 + [llength $lines] * $track_pitch + 3.0 + $half}]
    box values [snap $cx] [snap $cy] [snap $cx] [snap $cy]
    getcell $cell child 0 0
    identify $inst
    set edge [expr {$cx + $side * $half}]
    set xt [expr {$edge + $side * 2.0}]
    set xb [expr {$edge + $side * 3.2}]
    set yt [expr {$cy + $s / 2 - 2.0}]
    set yb [expr {$cy - $s / 2 + 1.0}]
    hwire metal6 $yt $cx [expr {$xt + $side * 1.0}] 2.0
    stack $xt $yt {via2 via3 via4}
    via via5 $xt $yt 1.0
    hwire metal5 $yb [expr {$edge - $side * 0.2}] [expr {$xb + $side * 0.4}] 1.0
    stack $xb $yb {via2 via3 via4}
    drop $top $xt [expr {$yt - 0.4}]
    drop vss $xb [expr {$yb - 0.4}]
    expr {$cx + $side * ($half + 4.0)}
}
set half [expr {$mim_side / 2 + 0.6}]
mim XCA $mim_cell $mim_side [expr {$bx(0) - 4.0 - $half - 4.0}] -1 pa
set x_right [mim XCB $mim_cell $mim_side [expr {$bx(5) + 4.0 + $half + 4.0}] 1 pb]
mim XCN $bias_cell $bias_side [expr {$x_right + 1.0 + $bias_side / 2 + 0.6}] 1 nb

set line_far [tcl::mathfunc::max {*}[concat {*}[dict values $line_xs]]]
dict for {net xs} $line_xs {
    set x0 [spine_x $net]
    hwire metal3 $line_y($net) [expr {$x0 - 0.2}] [expr {$line_far + 0.2}] $track_w
    via via3 $x0 $line_y($net)
    dict lappend spines $net $line_y($net)
}

# SPINES AND PORTS
set ports {inp inn clk sw sw_b q vbn cal_done vdd_lo vdd vss}
dict for {net ys} $spines {
    set x [spine_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    vwire metal4 $x $y1 $y2 $spine_w
    set n [lsearch $ports $net]
    if {$n >= 0} {
        box values [snap [expr {$x - $spine_w / 2}]] [snap $y1] [snap [expr {$x + $spine_w / 2}]] [snap [expr {$y1 + 0.3}]]
        label $net c metal4
        port make [expr {$n + 1}]
    }
}
foreach net $ports { if {![dict exists $spines $net]} { error "port $net has no spine" } }

# Magic writes rppd without EXTBlock, which the kit's deck needs to find the resistor; it is
# added to the GDS afterwards.
select top cell
gds write $out/comparator_magic.gds
lef write $out/comparator.lef
exec klayout -zz -r layout/extblock.py -rd source=$out/comparator_magic.gds -rd target=$out/comparator.gds
puts "comparator: [llength [cellname list allcells]] cells, box [box values]"
quit -noprompt
