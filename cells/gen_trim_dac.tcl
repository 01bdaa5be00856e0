#!/usr/bin/env tclsh
# Writes cells/trim_dac.sp, one instance a device, so that every unit draws its own mismatch.
# Run: tclsh cells/gen_trim_dac.tcl

# UNIT SIZES
set unit_w 0.5u   ;# sink W
set unit_l 5.6u   ;# sink L
set half_l 11.2u  ;# half cell: the same width at twice the length
set ref_w 11.5u   ;# reference diode at the units' L: 23 units wide

set out [open [file join [file dirname [info script]] trim_dac.sp] w]
puts $out ".subckt trim_dac out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd vss"
puts $out ""
puts $out "* UNIT CURRENT REFERENCE"
puts $out "* The unit current is a weakly inverted Vgs over a poly resistor, so it falls with heat as the"
puts $out "* followers' gm does at their fixed current, and the step (unit / gm) stays flat."
puts $out "XG1 gd  gr  vss vss sg13_hv_nmos w=10u l=2u       $ Vgs about 0.5 V at 0.1 uA"
puts $out "XGB gd  vbp vdd vdd sg13_hv_pmos w=0.5u l=5u      $ 0.1 uA, 1/50 of a follower source unit"
puts $out "XG2 gp  gd  gr  vss sg13_hv_nmos w=4u l=1u"
puts $out "XGR gr  vss vss rppd w=0.5u l=192u                $ 100 kohm"
puts $out "XGC gd  vss cap_cmim w=11.5u l=11.5u              $ 200 fF, the loop's dominant pole"
puts $out "XGD gp  gp  vdd vdd sg13_hv_pmos w=10u l=2u"
puts $out "XGM nu  gp  vdd vdd sg13_hv_pmos w=10u l=2u"
puts $out "XGN nu  nu  vss vss sg13_hv_nmos w=$ref_w l=$unit_l"
proc unit {out name node gate l} {
    puts $out "XMc$name $node vbc c$name vss sg13_hv_nmos w=0.5u l=1u"
    puts $out "XMu$name c$name nu s$name vss sg13_hv_nmos w=$::unit_w l=$l"
    puts $out "XMs$name s$name $gate vss vss sg13_hv_nmos w=2u l=0.45u"
}
puts $out ""
puts $out "* HALF CELL"
unit $out h out_r th $half_l
foreach bit {0 1 2 3 4} {
    puts $out ""
    puts $out "* BIT T$bit"
    for {set k 0} {$k < (1 << $bit)} {incr k} { unit $out b${bit}_$k out_r t$bit $unit_l }
}
puts $out ""
puts $out "* FIXED 16 UNITS ON OUT_S"
puts $out "* Their switches are held on by vbc (1.17 to 1.41 V over the corners, near a code line high) to match the drop."
for {set k 0} {$k < 16} {incr k} { unit $out f$k out_s vbc $unit_l }
puts $out ""
puts $out ".ends trim_dac"
close $out
