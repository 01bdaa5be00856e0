drc off
set out build/layout
file mkdir $out/cells
addpath $out/cells
load readout_core

# DEVICE UNITS
# A change of device in a cell's netlist is an edit of one line here.
array set kind {
    sw_n   {sg13_hv_nmos 1    0.6  1 0}
    sw_p   {sg13_hv_pmos 2    0.5  1 1}
    inv_n  {sg13_hv_nmos 0.5  0.6  1 0}
    inv_p  {sg13_hv_pmos 1    0.5  1 1}
    fol    {sg13_hv_pmos 10   1    4 1}
    src    {sg13_hv_pmos 10   2    1 1}
    dac_c  {sg13_hv_nmos 0.5  1    1 0}
    dac_u  {sg13_hv_nmos 0.5  5.6  1 0}
    dac_h  {sg13_hv_nmos 0.5  11.2 1 0}
    dac_s  {sg13_hv_nmos 2    0.45 1 0}
    ref_g1 {sg13_hv_nmos 10   2    1 0}
    ref_g2 {sg13_hv_nmos 4    1    1 0}
    ref_gn {sg13_hv_nmos 11.5 5.6  1 0}
    ref_gb {sg13_hv_pmos 0.5  5    1 1}
}
set cap_side 12.91

# ROUTING GRID
set track_pitch 0.8
set track_w 0.3
set stub_w 0.2
set via_w 0.26
set spine_w 0.3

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

# GENERATED CELLS
# Each device kind is generated once and read back from its .mag (in Magic's 5 nm units) for its
# terminals about its origin: the diffusion contacts in x order, the gate contacts, and the
# guard ring's lower left corner.
proc mag_rects {file} {
    set rects {}
    set layer ""
    foreach line [split [read [set f [open $file]]] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    return $rects
}

proc generate {key device args} {
    global out
    load scratch
    box values 0 0 0 0
    magic::gencell sg13g2::$device gen_$key {*}$args
    set name [instance list celldef gen_$key]
    load $name
    save $out/cells/$name
    load readout_core
    return $name
}

proc rects_of {rects layer} { expr {[dict exists $rects $layer] ? [dict get $rects $layer] : {}} }

proc cell_of {k} {
    global kind cells out
    if {[info exists cells($k)]} { return $cells($k) }
    lassign $kind($k) dev w l nf guard
    set name [generate $k $dev w $w l $l nf $nf topc 1 botc $guard guard $guard]
    set rects [mag_rects $out/cells/$name.mag]
    set sd {}
    foreach r [concat [rects_of $rects hvndiffc] [rects_of $rects hvpdiffc]] {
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
    set ring_rects [rects_of $rects hvnsubdiffcont]
    if {$ring_rects ne ""} {
        lassign [lindex [lsort -real -index 0 $ring_rects] 0] x1 y1 x2 y2
        set ring [list [expr {($x1 + $x2) / 2}] [tcl::mathfunc::min {*}[lmap r $ring_rects {lindex $r 1}]]]
    }
    set all {}
    foreach {layer rs} $rects { foreach r $rs { lappend all $r } }
    set bx1 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]
    set by1 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]
    set bx2 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]]
    set by2 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]
    set cells($k) [dict create name $name sd [lsort -real -index 0 $sd] \
        gates [lsort -real -index 0 $gates] pads $pads ring $ring bbox [list $bx1 $by1 $bx2 $by2]]
    return $cells($k)
}

# PLACEMENT
# A device: kind, then the nets of its diffusion contacts from the left, its gate and its
# well (pmos). Its terminals are recorded as stubs: S/D down to the channel below its row,
# gates up to the channel above, the well from the guard ring's lower left corner down.
proc place {inst k nets gate well x y} {
    global stubs
    set c [cell_of $k]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell [dict get $c name] child 0 0
    identify $inst
    # A pmos has gate contacts at both ends, since the generator keeps pSD far enough around
    # its gates only on a contacted end. Its S/D leave on Metal3 over the lower gate pads, back
    # to Metal2 under the guard ring, and the pads get more Metal2 area.
    set i 0
    set exit [expr {$y + [lindex [dict get $c bbox] 1] - 0.35}]
    # A contact shorter than 1 um lands its via at its middle, with a Metal2 tab outwards for
    # Metal2's least area, clear of the gate contacts' Metal2.
    foreach t [dict get $c sd] {
        lassign $t tx ty ty2
        set net [lindex $nets [expr {$i % [llength $nets]}]]
        set sx [expr {$x + $tx}]
        if {[dict get $c pads] ne ""} {
            set vy [expr {$y + $ty + 0.3}]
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

proc bottom_of {k} { lindex [dict get [cell_of $k] bbox] 1 }
proc top_of {k} { lindex [dict get [cell_of $k] bbox] 3 }

# ROWS
# A row places its devices left to right, centred on one line, then routes: every stub runs on
# Metal2 to its net's Metal3 track in the channel below (S/D) or above (gates), and the tracks
# run to their net's Metal4 spine. Nets named with a leading '.' are local: they join
# neighbouring contacts on a Metal2 jumper just under the devices and get no track.
set row_left 0
# The hold spines have static neighbours, 4 um or more from the switch lines that act while
# they hold. The bias lines sit among static nets, away from the outputs and the switch lines.
# The TopMetal1 verticals of hs, vss and hr come down on their spines, 4 um or more apart, so
# vss shields the two holds from each other.
set spine_order {gr gp gd shs shr shb_s shb_r t4 t3 out_s col out_r t2 hs t1 t0 th vbp vss nu vbc vdd - hr}
set spines {}
proc spine_x {net} {
    global spine_order track_pitch row_left
    expr {$row_left - 2.0 - ([llength $spine_order] - 1 - [lsearch $spine_order $net]) * $track_pitch}
}

proc track_order {nets dir} {
    set slots [expr {"col" in $nets ? "col" : ""}]
    set lines [lmap net {shr shs shb_r shb_s th t0 t1 t2 t3 t4} { expr {$net in $nets ? $net : [continue]} }]
    if {$slots ne "" && $lines ne ""} { lappend slots "" "" }
    lappend slots {*}$lines
    set supplies [lmap net {vss vdd} { expr {$net in $nets ? $net : [continue]} }]
    set bias [lmap net {vss vdd vbc nu vbp} { expr {$net in $nets ? $net : [continue]} }]
    if {$dir eq "up"} {
        if {$slots ne "" && $bias ne ""} { lappend slots "" "" }
        lappend slots {*}$bias
    }
    foreach net $nets { if {$net ni [concat $slots $bias hr hs]} { lappend slots $net } }
    foreach net {hr hs} { if {$net in $nets} { lappend slots "" $net "" } }
    if {$dir eq "down"} {
        lappend slots {*}[lmap net $bias { expr {$net in $supplies ? [continue] : $net} }] {*}$supplies
    }
    return $slots
}

proc route_row {y_bottom y_top ptap x_right} {
    global stubs track_pitch track_w stub_w spines
    set y_jumper [expr {$y_bottom - 0.6}]
    set y_first_down [expr {$y_bottom - 1.7}]
    set y_first_up [expr {$y_top + 1.0}]

    # local jumpers and the down channel's nets
    set down_nets {}
    foreach s $stubs(down) {
        lassign $s net x y
        if {[string index $net 0] eq "."} {
            dict lappend jumpers $net $x
            vwire metal2 $x $y [expr {$y_jumper - $stub_w / 2}] $stub_w
        } elseif {$net ni $down_nets} { lappend down_nets $net }
    }
    if {[info exists jumpers]} {
        dict for {net xs} $jumpers {
            hwire metal2 $y_jumper [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $stub_w
        }
    }
    set up_nets {}
    foreach s $stubs(up) { if {[lindex $s 0] ni $up_nets} { lappend up_nets [lindex $s 0] } }

    # tracks
    # col, a free track, then the switch and code lines take the tracks next to the devices,
    # since col is sampled while the switch lines move. Above a row, two free
    # tracks and the supplies shield the bias lines from them: a step coupled onto a bias
    # line's 1 Mohm filter recovers over microseconds, into the next rows. The hold nets come
    # after the others with a free track on each side, since their coupling would add to the
    # charge that the switches inject. Below a row the supplies take the last tracks, which
    # face the bias lines of the row beneath.
    set down_nets [track_order $down_nets down]
    set up_nets [track_order $up_nets up]
    foreach {dir nets y0 sign} [list down $down_nets $y_first_down -1 up $up_nets $y_first_up 1] {
        set i -1
        foreach net $nets {
            incr i
            if {$net eq ""} continue
            set ty [expr {$y0 + $sign * $i * $track_pitch}]
            set xs [list [spine_x $net]]
            foreach s $stubs($dir) {
                lassign $s n x y
                if {$n ne $net} continue
                vwire metal2 $x $y [expr {$ty + $sign * 0.2}] $stub_w
                via via2 $x $ty
                lappend xs $x
            }
            hwire metal3 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $track_w
            via via3 [spine_x $net] $ty
            dict lappend spines $net $ty
        }
    }

    # substrate ties under an nmos row, joined to vss at its spine
    if {$ptap} {
        set yp [expr {$y_bottom - 1.0}]
        rect hvpsd $::row_left [expr {$yp - 0.32}] $x_right [expr {$yp + 0.32}]
        rect hvpsc [expr {$::row_left + 0.2}] [expr {$yp - 0.17}] [expr {$x_right - 0.2}] [expr {$yp + 0.17}]
        hwire metal1 $yp [expr {[spine_x vss] - 0.3}] [expr {$::row_left + 0.6}] 0.34
        foreach layer {via1 via2 via3} { via $layer [spine_x vss] $yp 0.4 }
        dict lappend spines vss $yp
        lappend ::ptap_ys $yp
        lappend ::ptap_ends $x_right
    }
    set stubs(down) {}
    set stubs(up) {}
    return [list [expr {$y_first_down - ([llength $down_nets] - 1) * $track_pitch}] \
        [expr {$y_first_up + ([llength $up_nets] - 1) * $track_pitch}]]
}

# A row of devices given as {instance kind nets gate well} from the left, spaced by gap.
proc row {y devices gap} {
    set x $::row_left
    set bottom 0
    set top 0
    foreach d $devices {
        if {[lindex $d 0] eq "-"} continue
        set k [lindex $d 1]
        set bottom [expr {min($bottom, [bottom_of $k])}]
        set top [expr {max($top, [top_of $k])}]
    }
    foreach d $devices {
        lassign $d inst k nets gate well
        if {$inst eq "-"} { set x [expr {$x + $k}]; continue }
        lassign [dict get [cell_of $k] bbox] x1 y1 x2 y2
        place $inst $k $nets $gate $well [expr {$x - $x1}] [expr {$y - $bottom}]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    return [list $y [expr {$y - $bottom + $top}] $x]
}

# Lays a row at the bottom of the free space and routes it; returns the next free y. The hook,
# if any, gets the row's bottom, top and right end before routing, to add devices of its own
# and their stubs.
proc build_row {y_free devices gap ptap {hook ""}} {
    global row_right
    set down {}
    foreach d $devices {
        lassign $d inst k nets gate well
        if {$inst eq "-"} continue
        foreach net [concat $nets $well] {
            if {[string index $net 0] ne "." && $net ni $down} { lappend down $net }
        }
    }
    set y [expr {$y_free + 2.2 + [llength [track_order $down down]] * $::track_pitch}]
    lassign [row $y $devices $gap] yb yt xr
    set row_right [expr {max($row_right, $xr)}]
    if {$hook ne ""} { {*}$hook $yb $yt $xr }
    lassign [route_row $yb $yt $ptap $xr] lo hi
    return [expr {$hi + 3.0}]
}

# TRIM DAC
# 48 units in four rows of twelve, with a dummy unit (every terminal on vss) at each end. The
# lower two rows interleave the bits, and the upper two are their point reflection about the
# array's centre, so every bit, the fixed out_s units and the half cell with t0 share one centroid.
set lower {
    {b0 f b4 b3 f b4 b2 f b4 b3 f b4}
    {b4 f b3 b4 f b1 b2 f b4 b3 b4 f}
}
set grid [list [lindex $lower 0] [lindex $lower 1]]
foreach r {1 0} {
    set line {}
    foreach u [lreverse [lindex $lower $r]] { lappend line [expr {$u eq "b0" ? "h" : $u}] }
    lappend grid $line
}
array set count {}
foreach line $grid { foreach u $line { incr count($u) } }
foreach {u n} {b0 1 h 1 b1 2 b2 4 b3 8 b4 16 f 16} {
    if {$count($u) != $n} { error "trim array: $count($u) units of $u, $n wanted" }
}

proc dac_unit {u index} {
    set n $u$index
    if {$u eq "d"} {
        return [list [list Ms$n dac_s {vss vss} vss ""] [list Mu$n dac_u {vss vss} vss ""] \
            [list Mc$n dac_c {vss vss} vss ""] [list - 1.0]]
    }
    switch -glob $u {
        h  { set out out_r; set gate th; set sink dac_h }
        f  { set out out_s; set gate vbc; set sink dac_u }
        default { set out out_r; set gate t[string index $u 1]; set sink dac_u }
    }
    list [list Ms$n dac_s [list vss .s$n] $gate ""] [list Mu$n $sink [list .s$n .c$n] nu ""] \
        [list Mc$n dac_c [list .c$n $out] vbc ""] [list - 1.0]
}

set stubs(down) {}
set stubs(up) {}
set row_right 0
set y_free 0
array set serial {}
foreach line $grid {
    set devices {}
    foreach u [concat d $line d] {
        set index [expr {[info exists serial($u)] ? $serial($u) : 0}]
        set serial($u) [expr {$index + 1}]
        set devices [concat $devices [dac_unit $u _$index]]
    }
    set y_free [build_row $y_free $devices 0.5 1]
}

# UNIT CURRENT REFERENCE
# The nmos row sits on the units it feeds. The 100 kohm rppd is one straight bar of the
# schematic's length, upright to the right of the DAC, its lower end on the first DAC row's
# substrate tie strip (vss) and its upper end brought down to gr's track on Metal2. The
# 200 fF MIM (gd) sits at the right end of the row, with its plates' stacks beside it.
set res_cell [generate res rppd w 0.5 l 192 bar 0 guard 0]
set res_rects [mag_rects $out/cells/$res_cell.mag]
set res_end [tcl::mathfunc::max {*}[lmap r [rects_of $res_rects polycont] {expr {([lindex $r 1] + [lindex $r 3]) / 2}}]]
set ref_cap_side 11.5
set ref_cap_cell [generate ref_cap cap_cmim w $ref_cap_side l $ref_cap_side]

proc stack {x y layers} { foreach layer $layers { via $layer $x $y 0.8 } }

proc reference_parts {yb yt xr} {
    global stubs res_cell res_end ref_cap_cell ref_cap_side row_right ptap_ys ptap_ends
    set rx [expr {$row_right + 4.0}]
    set y_low_end [lindex $ptap_ys 0]
    set ry [expr {$y_low_end + $res_end}]
    box values [snap $rx] [snap $ry] [snap $rx] [snap $ry]
    getcell $res_cell child 0 0
    identify XGR
    set y_high_end [expr {$ry + $res_end}]
    hwire metal1 $y_low_end [expr {[lindex $ptap_ends 0] - 0.6}] [expr {$rx + 0.2}] 0.34
    vwire metal2 $rx [expr {$y_low_end - 0.25}] [expr {$y_low_end + 0.25}] 0.36
    vwire metal2 $rx $yb [expr {$y_high_end + 0.15}] 0.3
    lappend stubs(down) [list gr $rx $yb]

    set plate_half [expr {$ref_cap_side / 2 + 0.6}]
    set sx [expr {$xr + 1.5}]
    set cx [expr {$sx + 2.0 + $plate_half}]
    set cy [expr {($yb + $yt) / 2}]
    box values [snap $cx] [snap $cy] [snap $cx] [snap $cy]
    getcell $ref_cap_cell child 0 0
    identify XGC
    hwire metal6 [expr {$cy + 3.0}] [expr {$sx - 1.0}] $cx 2.0
    stack $sx [expr {$cy + 3.0}] {via2 via3 via4}
    via via5 $sx [expr {$cy + 3.0}] 1.0
    lappend stubs(up) [list gd $sx [expr {$cy + 3.0}]]
    hwire metal5 [expr {$cy - 3.0}] [expr {$sx - 0.4}] [expr {$cx - $plate_half + 0.2}] 1.0
    stack $sx [expr {$cy - 3.0}] {via2 via3 via4}
    lappend stubs(down) [list vss $sx [expr {$cy - 3.0}]]
}

set y_free [build_row $y_free {
    {XGN ref_gn {vss nu} nu ""} {XG1 ref_g1 {vss gd} gr ""} {XG2 ref_g2 {gr gp} gd ""}
} 1.0 1 reference_parts]
set y_free [build_row $y_free {
    {XGM src {nu vdd} gp vdd} {XGD src {gp vdd} gp vdd} {XGB ref_gb {gd vdd} vbp vdd}
} 0 0]

# SAMPLE SWITCHES
# The signal pair comes first. With the reset pair first, hs took 0.48 fC more than hr from
# its own switch lines as they opened (about 0.45 mV on the dark level); this way round the
# difference is 0.17 fC the other way.
set y_free [build_row $y_free {
    {XMn_s sw_n {col hs} shs ""} {- 1.0} {XMin_s inv_n {shb_s vss} shs ""} {- 3.0}
    {XMn_r sw_n {col hr} shr ""} {- 1.0} {XMin_r inv_n {shb_r vss} shr ""}
} 0.5 1]

# PMOS ROW: switch halves, inverters and the followers' source units (r s s r r s s r)
set y_free [build_row $y_free {
    {XMp_r sw_p {col hr} shb_r vdd} {XMip_r inv_p {shb_r vdd} shr vdd}
    {XMp_s sw_p {col hs} shb_s vdd} {XMip_s inv_p {shb_s vdd} shs vdd}
    {XMs1_r src {out_r vdd} vbp vdd} {XMs1_s src {out_s vdd} vbp vdd}
    {XMs2_s src {out_s vdd} vbp vdd} {XMs2_r src {out_r vdd} vbp vdd}
    {XMs3_r src {out_r vdd} vbp vdd} {XMs3_s src {out_s vdd} vbp vdd}
    {XMs4_s src {out_s vdd} vbp vdd} {XMs4_r src {out_r vdd} vbp vdd}
} 0 0]

# FOLLOWERS
# Each in its own well, tied to its output, so the wells stay apart.
set y_free [build_row $y_free {
    {XMf_r fol {vss out_r} hr out_r} {- 6.0} {XMf_s fol {vss out_s} hs out_s}
} 0 0]

# SAMPLE CAPACITORS
# Four rows of six units: A B B A twice in the middle rows, a ring of dummies around them. Each
# hold collects its units on TopMetal2 in a gap between columns that only its own plates and
# dummies border: hr left of column 1 and right of column 4, leaving below the array, hs
# between columns 2 and 3, leaving above it. A strip that passed the other hold's plates
# carried the second sample's jump onto the first. The dummies' plates go to
# vss and the bottom plates join on Metal5 bridges.
set cap_gap 3.7
set pitch [expr {$cap_side + 1.2 + $cap_gap}]
set unit_half [expr {$cap_side / 2 + 0.6}]
set hr_x [spine_x hr]
set hs_x [spine_x hs]
set vss_left [spine_x vss]
set ox [expr {$hr_x + 4.0}]
set oy [expr {$y_free + 8.0}]
set cap_right [expr {$ox + 6 * $pitch - $cap_gap}]
set cap_top [expr {$oy + 4 * $pitch - $cap_gap}]
set vss_right [expr {$cap_right + 4.0}]
set plan {
    {D D D D D D}
    {D A B B A D}
    {D A B B A D}
    {D D D D D D}
}
set hold_gap {1 1 2 3 3 3 4 5}
set dummy_gap {1 2 2 2 3 4 4 4}
proc cap_x {c} { expr {$::ox + $c * $::pitch + $::unit_half} }
proc cap_y {r} { expr {$::oy + $r * $::pitch + $::unit_half} }
proc gap_x {c} { expr {$::ox + $c * $::pitch - $::cap_gap / 2} }
proc gap_y {r} { expr {$::oy + $r * $::pitch - $::cap_gap / 2} }

set cap_cell [generate cap cap_cmim w $cap_side l $cap_side]
set index 0
for {set r 0} {$r < 4} {incr r} {
    set cy [cap_y $r]
    for {set c 0} {$c < 6} {incr c} {
        set cx [cap_x $c]
        box values [snap $cx] [snap $cy] [snap $cx] [snap $cy]
        getcell $cap_cell child 0 0
        identify XC$index
        incr index
        via via6 $cx $cy 2.0
        set u [lindex $plan $r $c]
        if {$u ne "D"} {
            set gx [gap_x [dict get $hold_gap $c]]
            hwire metal7 $cy $cx $gx 2.0
            dict lappend taps [expr {$u eq "A" ? "hr" : "hs"}],[format %.3f $gx] $cy
        } elseif {$c == 0 || $c == 5} {
            set vx [expr {$c == 0 ? $vss_left : $vss_right}]
            hwire metal7 $cy [expr {$vx + ($c == 0 ? -1.0 : 1.0)}] $cx 2.0
            via via6 $vx $cy 2.0
        } else {
            set gx [gap_x [dict get $dummy_gap $c]]
            hwire metal7 $cy $cx [expr {$gx + ($gx < $cx ? -1.0 : 1.0)}] 2.0
            via via6 $gx $cy 2.0
        }
        if {$c < 5} {
            hwire metal5 $cy [expr {$cx + $unit_half - 0.1}] [expr {$cx + $pitch - $unit_half + 0.1}] 1.0
        }
        if {$r < 3} {
            vwire metal5 $cx [expr {$cy + $unit_half - 0.1}] [expr {$cy + $pitch - $unit_half + 0.1}] 1.0
        }
    }
}

# vss shields on TopMetal1 in every gap, tied to the bottom plates' bridges
for {set c 1} {$c < 6} {incr c} {
    vwire metal6 [gap_x $c] $oy $cap_top 2.0
    for {set r 0} {$r < 4} {incr r} { via via5 [gap_x $c] [cap_y $r] 1.0 }
}
for {set r 1} {$r < 4} {incr r} { hwire metal6 [gap_y $r] $ox $cap_right 2.0 }

# hold strips out of the array, hr below it and hs above it
set hr_exit [expr {$oy - 3.0}]
set hs_exit [expr {$cap_top + 3.0}]
dict for {key ys} $taps {
    lassign [split $key ,] net gx
    if {$net eq "hr"} {
        vwire metal7 $gx [expr {$hr_exit - 1.0}] [expr {[tcl::mathfunc::max {*}$ys] + 1.0}] 2.0
        lappend hr_gaps $gx
    } else {
        vwire metal7 $gx [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] [expr {$hs_exit + 1.0}] 2.0
        lappend hs_gaps $gx
    }
}
hwire metal7 $hr_exit [expr {$hr_x - 1.0}] [expr {[tcl::mathfunc::max {*}$hr_gaps] + 1.0}] 2.0
via via6 $hr_x $hr_exit 2.0
hwire metal7 $hs_exit [expr {$hs_x - 1.0}] [expr {[tcl::mathfunc::max {*}$hs_gaps] + 1.0}] 2.0
via via6 $hs_x $hs_exit 2.0

set cy0 [cap_y 0]
hwire metal5 $cy0 [expr {$vss_left - 0.6}] [expr {$ox + 0.1}] 1.0
via via5 $vss_left $cy0 1.0
hwire metal5 $cy0 [expr {$cap_right - 0.1}] [expr {$vss_right + 0.6}] 1.0
via via5 $vss_right $cy0 1.0

# TopMetal1 verticals down to the spines
set y_stack [expr {$y_free + 1.0}]
vwire metal6 $vss_left [expr {$y_stack - 1.0}] [expr {[cap_y 3] + 1.0}] 2.0
vwire metal6 $vss_right [expr {$cy0 - 1.0}] [expr {[cap_y 3] + 1.0}] 2.0
vwire metal6 $hr_x [expr {$y_stack - 1.0}] [expr {$hr_exit + 1.0}] 2.0
vwire metal6 $hs_x [expr {$y_stack - 1.0}] [expr {$hs_exit + 1.0}] 2.0
foreach net {vss hr hs} {
    via via4 [spine_x $net] $y_stack 0.8
    via via5 [spine_x $net] $y_stack 0.8
    dict lappend spines $net $y_stack
}

# SPINES AND PORTS
set ports {col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd vss}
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
gds write $out/readout_core_magic.gds
exec klayout -zz -r layout/extblock.py -rd source=$out/readout_core_magic.gds -rd target=$out/readout_core.gds
puts "readout_core: [llength [cellname list allcells]] cells, box [box values]"
quit -noprompt
