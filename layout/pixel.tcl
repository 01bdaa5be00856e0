drc off
set cell [expr {[info exists env(PIXEL_CELL)] ? $env(PIXEL_CELL) : "pixel_sense"}]
set out build/layout
file mkdir $out/cells
addpath $out/cells

# The MIM's side comes from the cell's netlist, the one place where it is set. The base pixel has
# no XCfd line and gets no MIM.
set netlist [read [set f [open cells/$cell.sp]]]
close $f
set mim_w 0
set mim_l 0
set has_mim [regexp -line {^XCfd\s+vss\s+fd\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $netlist -> mim_w mim_l]
if {!$has_mim && [regexp -line -nocase {^XCfd\M} $netlist]} {
    error "$cell.sp: an XCfd line without w and l in um"
}
# The follower's gate length differs between the variants and comes from the netlist too.
if {![regexp -line {^XMsf\s+vdd\s+fd\s+sf\s+vss\s+sg13_hv_nmos\s+w=1u\s+l=([0-9.]+)u} $netlist -> sf_l]} {
    error "$cell.sp: no XMsf line of w=1u with l in um"
}
load $cell

proc snap {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# A cut with 0.4 um pads on both metals, for the vias' end enclosure and the metals' least area
array set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {layer x y {w 0.26}} {
    if {[info exists ::pads($layer)]} {
        foreach metal $::pads($layer) { rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
    rect $layer [expr {$x - $w / 2}] [expr {$y - $w / 2}] [expr {$x + $w / 2}] [expr {$y + $w / 2}]
}

proc stack {x y layers} { foreach layer $layers { via $layer $x $y } }
proc vwire {layer x y1 y2 {w 0.2}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc hwire {layer y x1 x2 {w 0.26}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

proc port_label {net n layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    port make $n
}

# GENERATED DEVICES
# A device is generated and placed with its origin at (x, y). Its S/D contact centres (left to
# right) and upper gate contact centres are read back from its .mag and returned in the cell's um.
proc device {inst x y gen args} {
    global out cell
    load scratch
    box values 0 0 0 0
    magic::gencell sg13g2::$gen gen_$inst {*}$args
    set name [instance list celldef gen_$inst]
    load $name
    save $out/cells/$name
    load $cell
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $name child 0 0
    identify $inst

    set text [read [set f [open $out/cells/$name.mag]]]
    close $f
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> a b]} { set unit [expr {0.01 * $a / $b}] }
    set layer ""
    set sd {}
    set gates {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set cx [expr {$x + ($x1 + $x2) / 2.0 * $unit}]
        set cy [expr {$y + ($y1 + $y2) / 2.0 * $unit}]
        if {$layer in {hvndiffc hvpdiffc}} { lappend sd [list $cx $cy] }
        if {$layer eq "polycont" && $y1 > 0} { lappend gates [list $cx $cy] }
    }
    return [dict create sd [lsort -real -index 0 $sd] gates [lsort -real -index 0 $gates]]
}

# A MIM painted in place, its contact over the whole plate. The kit's generator insets the
# contact by 0.2 um, which leaves no room for a TopVia1 cut in a plate under about 1.6 um.
# The bottom plate (Metal5) is fd and the top plate (TopMetal1) vss, which shields it.
proc mim {x y w l} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    rect metal5 [expr {$x - $hw - 0.6}] [expr {$y - $hl - 0.6}] [expr {$x + $hw + 0.6}] [expr {$y + $hl + 0.6}]
    rect mimcap [expr {$x - $hw}] [expr {$y - $hl}] [expr {$x + $hw}] [expr {$y + $hl}]
    rect mimcc [expr {$x - $hw}] [expr {$y - $hl}] [expr {$x + $hw}] [expr {$y + $hl}]
    set top [expr {max($hw, $hl, 0.82)}]
    rect metal6 [expr {$x - $top}] [expr {$y - $top}] [expr {$x + $top}] [expr {$y + $top}]
}

# FLOORPLAN
# The pixel is 20 um square. The sense devices take its top strip, the photogate and the
# transfer gate the area below it, which stays free. Row lines run on Metal3 across the strip,
# col on Metal4 down the right edge.
set side 20.0
set col_x 19.2

# DEVICES
# The reset pmos has its own well and guard ring (vdd). Its right contact is fd, so fd leaves
# toward the follower and away from rst_b's stub. The ring has no contacts or Metal1 on that side,
# so fd's Metal1 crosses bare diffusion and no vdd wire runs beside fd's contact. The follower's
# gate contact gets no via or Metal2, as fd reaches it on Metal1.
set rst [device XMrst 2.3 15.0 sg13_hv_pmos w 0.3 l 1 nf 1 guard 1 grc 0 full_metal 0 topc 1 botc 1]
set sf  [device XMsf 5.8 14.36 sg13_hv_nmos w 1 l $sf_l nf 1 topc 1 botc 0 viagate 0]
set rs  [device XMrs 11.7 14.4 sg13_hv_nmos w 4 l 0.6 nf 4 topc 1 botc 0]

# rs runs over the row select's gate contacts, the other lines above it
set rs_y [expr {[lindex [dict get $rs gates] 0 1] + 0.15}]
foreach net {rs vss rst_b vrd vdd} offset {0 0.7 1.4 2.1 2.8} { set track($net) [expr {$rs_y + $offset}] }

lassign [lindex [dict get $rst sd] 0] vrd_x vrd_y
lassign [lindex [dict get $rst sd] 1] fd_x fd_y
lassign [lindex [dict get $rst gates] 0] rstg_x rstg_y
lassign [lindex [dict get $sf sd] 0] sfs_x sfs_y
lassign [lindex [dict get $sf sd] 1] sfd_x sfd_y
lassign [lindex [dict get $sf gates] 0] sfg_x sfg_y

# Metal1 on the reset's small contacts, out toward its ring, for Metal1's least area
foreach x [list $vrd_x $fd_x] dir {-1 1} {
    rect metal1 [expr {$x - $dir * 0.12}] [expr {$fd_y - 0.13}] [expr {$x + $dir * 0.25}] [expr {$fd_y + 0.13}]
}

# FLOATING DIFFUSION
# fd runs on Metal1 from the reset's drain to the follower's gate. The port is a Metal2 pad on the
# drain's own Via1, where the transfer gate's drain is joined, and in the variant the MIM's stack
# stands on it. Every um of fd's wire costs gain. The pad sits 0.15 um right of the drain's
# contact because centred it comes 0.1 um from the reset gate's Metal2 (M2.b).
hwire metal1 $sfg_y [expr {$fd_x - 0.1}] $sfg_x 0.2
set port_x [expr {$fd_x + 0.15}]
if {$has_mim} {
    stack $port_x $fd_y {via2 via3 via4}
} else {
    rect metal2 [expr {$port_x - 0.2}] [expr {$fd_y - 0.2}] [expr {$port_x + 0.2}] [expr {$fd_y + 0.2}]
}
port_label fd 1 metal2 [expr {$port_x - 0.1}] [expr {$fd_y - 0.1}] [expr {$port_x + 0.1}] [expr {$fd_y + 0.1}]

set tap_y 11.4

# FD CAPACITOR
# The base's capacitor is an nmos gate on fd, below the reset's ring and left of the follower.
# Its gate rises on Metal1 to fd's wire, its source and drain fall on Metal1 to the tap row.
set has_mos [regexp -line {^XMcfd\s+vss\s+fd\s+vss\s+vss\s+sg13_hv_nmos\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $netlist -> mos_w mos_l]
set tap_left 5.2
if {$has_mos} {
    set fdcap [device XMcfd 4.5 12.6 sg13_hv_nmos w $mos_w l $mos_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    lassign [lindex [dict get $fdcap gates] 0] capg_x capg_y
    vwire metal1 $capg_x $capg_y $sfg_y 0.2
    foreach c [dict get $fdcap sd] {
        lassign $c x y
        vwire metal1 $x $tap_y $y 0.26
        set tap_left [expr {min($tap_left, $x - 0.4)}]
    }
}

# MIM
# The variant's fd rises to the plate on a stack at its port. The plate lies right of the
# stack, over the well's edge and the follower, about 1.3 um under the row lines, and grows down
# and to the right. Via4 must stay 0.81 um from the MIM, so the stack's Metal5 pad joins the
# plate's edge and the MIM starts 0.95 um right of the cut's centre.
set plate_top [expr {$rs_y - 1.5}]
set plate_right 0
if {$has_mim} {
    set mim_x [expr {$port_x + 0.95 + $mim_w / 2.0}]
    set mim_y [expr {$plate_top - 0.6 - $mim_l / 2.0}]
    set plate_right [expr {$mim_x + $mim_w / 2.0 + 0.6}]
    if {$mim_y - $mim_l / 2.0 - 0.6 < 10.8} { error "MIM of $mim_w x $mim_l um does not fit the strip" }
    mim $mim_x $mim_y $mim_w $mim_l
    rect metal5 $port_x [expr {$fd_y - 0.2}] [expr {$mim_x - $mim_w / 2.0 - 0.5}] [expr {$fd_y + 0.2}]

    # top plate to the vss line on TopMetal1, away from fd's stack
    set strap_half [expr {max($mim_w / 2.0, 0.82)}]
    rect metal6 [expr {$mim_x - $strap_half}] $mim_y [expr {$mim_x + $strap_half}] [expr {$track(vss) + 0.63}]
    via via5 $mim_x $track(vss) 0.62
    stack $mim_x $track(vss) {via3 via4}
}

# ROW LINES
foreach net {rs vss rst_b vrd vdd} { hwire metal3 $track($net) 0 $side 0.3 }

# reset: source, gate, well
hwire metal2 $vrd_y 0.9 [expr {$vrd_x + 0.1}] 0.29
vwire metal2 1.0 $vrd_y $track(vrd)
via via2 1.0 $track(vrd)
vwire metal2 $rstg_x $rstg_y $track(rst_b) 0.3
via via2 $rstg_x $track(rst_b)
# The well's via sits on the ring's upper contact row, the only Metal1 the ring keeps there.
set ring_y [expr {$fd_y + 0.74}]
set ring_x [expr {$fd_x + 0.06}]
rect via1 [expr {$ring_x - 0.13}] [expr {$ring_y - 0.13}] [expr {$ring_x + 0.13}] [expr {$ring_y + 0.13}]
rect metal1 [expr {$ring_x - 0.15}] [expr {$ring_y - 0.15}] [expr {$ring_x + 0.15}] [expr {$ring_y + 0.15}]
vwire metal2 $ring_x [expr {$ring_y - 0.18}] $track(vdd) 0.26
via via2 $ring_x $track(vdd)

# follower: source to the row select on Metal3, drain down on Metal2 to below the variant's
# plate, then up to vdd on Metal4 clear of it
set sf_y [expr {$sfs_y + 0.14}]
via via2 $sfs_x $sf_y
set hop_y [expr {max($plate_top - $mim_l - 1.6, 11.0)}]
vwire metal2 $sfd_x $hop_y $sfd_y 0.4
via via2 $sfd_x $hop_y
set riser_x [expr {max($plate_right + 0.5, $sfd_x + 0.6)}]
hwire metal3 $hop_y $sfd_x $riser_x 0.4
stack $riser_x $hop_y {via3}
vwire metal4 $riser_x $hop_y $track(vdd) 0.3
via via3 $riser_x $track(vdd)

# row select: four fingers, sf on the outer and middle contacts, col between
set col_y 13.0
set i 0
foreach c [dict get $rs sd] {
    lassign $c x y
    via via2 $x [expr {$i % 2 ? $col_y : $sf_y}]
    incr i
}
hwire metal3 $sf_y [expr {$sfs_x - 0.13}] [expr {[lindex [dict get $rs sd] end 0] + 0.13}]
hwire metal3 $col_y [expr {[lindex [dict get $rs sd] 1 0] - 0.13}] [expr {$col_x + 0.2}]
via via3 $col_x $col_y
foreach g [dict get $rs gates] { via via2 [lindex $g 0] $track(rs) }

# substrate ties under the nmos devices, up to vss
rect hvpsd $tap_left [expr {$tap_y - 0.32}] 15.2 [expr {$tap_y + 0.32}]
rect hvpsc [expr {$tap_left + 0.2}] [expr {$tap_y - 0.17}] 15.0 [expr {$tap_y + 0.17}]
via via1 14.7 $tap_y
vwire metal2 14.7 $tap_y $track(vss)
via via2 14.7 $track(vss)

# COLUMN LINE AND PORTS
vwire metal4 $col_x 0 $side 0.4
port_label col 2 metal4 [expr {$col_x - 0.2}] 0 [expr {$col_x + 0.2}] 0.4
set n 3
foreach net {rst_b rs vrd vdd vss} {
    port_label $net $n metal3 0 [expr {$track($net) - 0.15}] 0.4 [expr {$track($net) + 0.15}]
    incr n
}

# The abstract is the whole pixel square, so the transfer gate and photogate sit inside it.
select top cell
property FIXED_BBOX "0 0 $side $side"
gds write $out/$cell.gds
lef write $out/$cell.lef
puts "$cell: MIM $mim_w x $mim_l um (0 for none), box [box values]"
quit -noprompt
