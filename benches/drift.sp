drift: the column's residual offset with a trim code held from calibration, at the run's temperature

* The netlist follows the cal bench's line by line, with the logic's outputs held by sources, so
* that a mismatch sample draws the same devices as it does there. The cal bench's row lines are
* kept: both sample-and-holds open at 3.4 us and the residual is read at 3.45 us. The code comes
* from the parameter trim in half units (make drift sets it from the cal bench's result). A
* second run at code 16 gives the offset before trim at the same temperature, so the DAC's own
* share of the drift (correction_mv) is printed apart from the column's.
.param trim=32
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc

* HELD LOGIC
* The logic's outputs after calibration: the held code, cmp_clk and swap low, cal_done high.
vth t0_i 0 {vdd_lo * (trim - 2 * floor(trim / 2))}
vt0 t1_i 0 {vdd_lo * (floor(trim / 2) - 2 * floor(trim / 4))}
vt1 t2_i 0 {vdd_lo * (floor(trim / 4) - 2 * floor(trim / 8))}
vt2 t3_i 0 {vdd_lo * (floor(trim / 8) - 2 * floor(trim / 16))}
vt3 t4_i 0 {vdd_lo * (floor(trim / 16) - 2 * floor(trim / 32))}
vt4 t5_i 0 {vdd_lo * floor(trim / 32)}
vck cclk_i 0 0
vsw swap_i 0 0
vdn done_i 0 {vdd_lo}
xbth th t0_i vdd_lo 0 sg13g2_buf_2
xbt0 t0 t1_i vdd_lo 0 sg13g2_buf_2
xbt1 t1 t2_i vdd_lo 0 sg13g2_buf_2
xbt2 t2 t3_i vdd_lo 0 sg13g2_buf_2
xbt3 t3 t4_i vdd_lo 0 sg13g2_buf_2
xbt4 t4 t5_i vdd_lo 0 sg13g2_buf_2
xbck cmp_clk cclk_i vdd_lo 0 sg13g2_buf_2
xbsw swap swap_i vdd_lo 0 sg13g2_buf_2
xbdn cal_done done_i vdd_lo 0 sg13g2_buf_2
xcdn cal_done 0 cap_cmim w=2.58u l=2.58u
xcdec dec 0 cap_cmim w=2.58u l=2.58u

xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column

* ROW LINES
vrst rst_s 0 0
vtx tx_s 0 pwl( 0n {vtx} 650n {vtx} 652n 0 1720n 0 1722n {vtx} 1850n {vtx} 1852n 0 2920n 0 2922n {vtx} 3050n {vtx} 3052n 0 )
vpgh pgh 0 1
vshr shr_s 0 pwl( 0n {vdd} 3400n {vdd} 3401n 0 )
vshs shs_s 0 pwl( 0n {vdd} 3400n {vdd} 3401n 0 )

.csparam trim_code={trim}
.csparam vlo={vdd_lo}
.tran 1n 3.45u
.control
set num_threads=1
save out_r out_s
run
let d = v(out_r) - v(out_s)
meas tran dres find d at=3.45u
set off_s = $&dres

* CODE 16
alter @vth[dc] = 0
alter @vt0[dc] = 0
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = $&vlo
run
let d = v(out_r) - v(out_s)
meas tran dpre find d at=3.45u

let offset_mv = $off_s * 1e3
let residual_mv = abs(offset_mv)
let pretrim_mv = dpre * 1e3
let correction_mv = pretrim_mv - offset_mv
let trim = trim_code
print residual_mv offset_mv pretrim_mv correction_mv trim
.endc
.end
