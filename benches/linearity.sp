* linearity: chain nonlinearity from the pixel to the column output over about 500 mV of CDS
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.include linearity.rows.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.tran 1n 10.8u
.control
save out_r out_s xcol.col xcol.xpix.fd
run
let cds = v(out_r) - v(out_s)

* ROWS
* Rows start at 2.4 us: a discarded row, then 0 to 14,300 e- in six equal steps (about 500 mV of
* CDS at tt), each read 1.15 us in.
meas tran y0 find cds at=4.75u
meas tran y1 find cds at=5.95u
meas tran y2 find cds at=7.15u
meas tran y3 find cds at=8.35u
meas tran y4 find cds at=9.55u
meas tran y5 find cds at=10.75u
meas tran col_min min v(xcol.col) from=3.6u to=10.8u

* BEST-FIT LINE
* x in thousands of electrons: 0 2.86 5.72 8.58 11.44 14.3, mean 7.15, sum of (x - 7.15)^2 143.143.
* The worst deviation is judged against the measured span.
let ym = (y0 + y1 + y2 + y3 + y4 + y5) / 6
let b = (-7.15 * y0 - 4.29 * y1 - 1.43 * y2 + 1.43 * y3 + 4.29 * y4 + 7.15 * y5) / 143.143
let a = ym - 7.15 * b
let d0 = abs(y0 - a)
let d1 = abs(y1 - a - 2.86 * b)
let d2 = abs(y2 - a - 5.72 * b)
let d3 = abs(y3 - a - 8.58 * b)
let d4 = abs(y4 - a - 11.44 * b)
let d5 = abs(y5 - a - 14.3 * b)
let dmax = max(d0, max(d1, max(d2, max(d3, max(d4, d5)))))
let span_mv = abs(y5 - y0) * 1e3
let nl_pct = dmax * 1e3 / span_mv * 100
let uv_per_e = b * 1e3
let cds0_mv = y0 * 1e3
let cds_top_mv = y5 * 1e3
print nl_pct span_mv uv_per_e cds0_mv cds_top_mv col_min
.endc
.end
