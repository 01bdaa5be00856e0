model core: the core's gain, dark level, hold pedestals, held step and trim steps, from a column source at the pixel's reset level
.include @HEADER@
.include @NETLIST@
.param col_rst=@COL_RST_V@ col_step=@COL_STEP_V@ r_col=@R_COL_OHM@

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd_lo}
iref vdd iref 5u
vcolb colb_s 0 {col_rst}
rcolb colb_s colb 1k
xload colb iref vrd vbn vbc vbp vdd 0 col_load

* COLUMN SOURCE
* The load sits on its own node at the same level, for its bias lines, so col's source carries no
* current and col takes the levels given. col is still read where it is sampled.
vcol col_s 0 pwl( 0n {col_rst} 2223n {col_rst} 2233n {col_rst - col_step} )
rcol col_s col {r_col}                                   $ pixel and load at col, from the pixel deck
xcline col 0 cap_cmim w=36.51u l=36.51u

* CORE AND NEXT STAGE
xcore col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd 0 readout_core
xcor out_r 0 cap_cmim w=25.82u l=25.82u
xcos out_s 0 cap_cmim w=25.82u l=25.82u

* SAMPLE LINES
* Both holds track until 450 ns. A dark row follows in the row's order: shs holds, shr opens at
* 500 ns, shs tracks again 20 ns later and opens 550 ns after shr. The lit row repeats the order
* from 1700 ns, and col falls by the 2,000 e- step 3 ns after shs starts to track.
vshr shr_s 0 pwl( 0n {vdd} 500n {vdd} 501n 0 1550n 0 1551n {vdd} 2200n {vdd} 2201n 0 )
rshr shr_s shr 500
vshs shs_s 0 pwl( 0n {vdd} 450n {vdd} 451n 0 520n 0 521n {vdd} 1050n {vdd} 1051n 0 2220n 0
+ 2221n {vdd} 2750n {vdd} 2751n 0 )
rshs shs_s shs 500

* CODE LINES
* vt2k adds 4 codes while both holds track (100 to 300 ns) and again once both hold (1200 to
* 1500 ns); it is zero at every operating point below.
vth cth 0 0
vt0 ct0 0 0
vt1 ct1 0 0
vt2 ct2 ct2k 0
vt2k ct2k 0 pwl( 0n 0 100n 0 102n {vdd_lo} 300n {vdd_lo} 302n 0 1200n 0 1202n {vdd_lo} 1500n {vdd_lo} 1502n 0 )
vt3 ct3 0 0
vt4 ct4 0 {vdd_lo}
xbth th cth vdd_lo 0 sg13g2_buf_2
xbt0 t0 ct0 vdd_lo 0 sg13g2_buf_2
xbt1 t1 ct1 vdd_lo 0 sg13g2_buf_2
xbt2 t2 ct2 vdd_lo 0 sg13g2_buf_2
xbt3 t3 ct3 vdd_lo 0 sg13g2_buf_2
xbt4 t4 ct4 vdd_lo 0 sg13g2_buf_2

.csparam vlo={vdd_lo}
.tran 1n 2.9u
.control
set num_threads=1
save col out_r out_s
run

* TRACKING LEVELS
* Code 20 at 299 ns and code 16 at 449 ns, both holds tracking col at its reset level.
meas tran out_r_trk20 find v(out_r) at=299n
meas tran out_s_trk20 find v(out_s) at=299n
meas tran out_r_trk find v(out_r) at=449n
meas tran out_s_trk find v(out_s) at=449n

* HELD SAMPLES
* The dark row at code 16, then code 20 on the same held samples; the lit row at code 16.
meas tran col_dark_r find v(col) at=499n
meas tran col_dark_s find v(col) at=1049n
meas tran out_r_dark find v(out_r) at=1150n
meas tran out_s_dark find v(out_s) at=1150n
meas tran out_r_held20 find v(out_r) at=1450n
meas tran out_s_held20 find v(out_s) at=1450n
meas tran col_lit_r find v(col) at=2199n
meas tran col_lit_s find v(col) at=2749n
meas tran out_r_lit find v(out_r) at=2850n
meas tran out_s_lit find v(out_s) at=2850n
print out_r_trk20 out_s_trk20 out_r_trk out_s_trk out_r_held20 out_s_held20
print col_dark_r col_dark_s out_r_dark out_s_dark col_lit_r col_lit_s out_r_lit out_s_lit

* TRIM CODES
* Operating points with both holds tracking col at its reset level: codes 16, 16 with th, 0, 15
* and 31, each as out_r - out_s.
op
let diff_16 = v(out_r) - v(out_s)
print diff_16
alter @vth[dc] = $&vlo
op
let diff_16h = v(out_r) - v(out_s)
print diff_16h
alter @vth[dc] = 0
alter @vt4[dc] = 0
op
let diff_0 = v(out_r) - v(out_s)
print diff_0
alter @vt0[dc] = $&vlo
alter @vt1[dc] = $&vlo
alter @vt2[dc] = $&vlo
alter @vt3[dc] = $&vlo
op
let diff_15 = v(out_r) - v(out_s)
print diff_15
alter @vt4[dc] = $&vlo
op
let diff_31 = v(out_r) - v(out_s)
print diff_31
.endc
.end
