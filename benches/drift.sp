drift: the column's residual offset with a trim code held from calibration, at the run's temperature

* The pixel is held in reset with rs high and tx low, both sample-and-holds track col and open
* together at 1 us, and the residual is read 50 ns later, as the cal bench reads it. The code
* comes from the parameter trim in half units (make drift sets it from the cal bench's result).
* A second run at code 16 gives the offset before trim at the same temperature, so the DAC's own
* share of the drift (correction_mv) is printed apart from the column's.
.param trim=32
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column

* ROW LINES
vrst rst_s 0 0
vtx tx_s 0 0
vshr shr_s 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)
vshs shs_s 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)

* LOGIC LINES
* The held code, cmp_clk and swap low, cal_done high, each through the kit's buffer as the logic
* drives them.
vth cth 0 {vdd_lo * (trim - 2 * floor(trim / 2))}
vt0 ct0 0 {vdd_lo * (floor(trim / 2) - 2 * floor(trim / 4))}
vt1 ct1 0 {vdd_lo * (floor(trim / 4) - 2 * floor(trim / 8))}
vt2 ct2 0 {vdd_lo * (floor(trim / 8) - 2 * floor(trim / 16))}
vt3 ct3 0 {vdd_lo * (floor(trim / 16) - 2 * floor(trim / 32))}
vt4 ct4 0 {vdd_lo * floor(trim / 32)}
vlhi lhi 0 {vdd_lo}
vllo llo 0 0
xbth th cth vdd_lo 0 sg13g2_buf_2
xbt0 t0 ct0 vdd_lo 0 sg13g2_buf_2
xbt1 t1 ct1 vdd_lo 0 sg13g2_buf_2
xbt2 t2 ct2 vdd_lo 0 sg13g2_buf_2
xbt3 t3 ct3 vdd_lo 0 sg13g2_buf_2
xbt4 t4 ct4 vdd_lo 0 sg13g2_buf_2
xbck cmp_clk llo vdd_lo 0 sg13g2_buf_2
xbsw swap llo vdd_lo 0 sg13g2_buf_2
xbdn cal_done lhi vdd_lo 0 sg13g2_buf_2
xcdec dec 0 cap_cmim w=2.58u l=2.58u

.csparam trim_code={trim}
.csparam vlo={vdd_lo}
.tran 1n 1.05u
.control
set num_threads=1
save out_r out_s
run
let d = v(out_r) - v(out_s)
meas tran dres find d at=1.05u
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
meas tran dpre find d at=1.05u

let offset_mv = $off_s * 1e3
let residual_mv = abs(offset_mv)
let pretrim_mv = dpre * 1e3
let correction_mv = pretrim_mv - offset_mv
let trim = trim_code
print residual_mv offset_mv pretrim_mv correction_mv trim
.endc
.end
