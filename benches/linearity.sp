* linearity: chain nonlinearity from the pixel to the column output over about 500 mV of CDS
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.if (large_fd == 1)
.include linearity_large_fd.rows.inc
.else
.include linearity.rows.inc
.endif
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column

* ROW STEP
* Thousands of electrons between rows: 0 to 20,000 e- (large fd) or 0 to 14,300 e- (base) in
* five equal steps.
.csparam step_ke = {large_fd == 1 ? 4 : 2.86}
.tran 1n 10.8u
.control
save out_r out_s xcol.col xcol.xpix.fd
run
let cds = v(out_r) - v(out_s)

* ROWS
* Rows start at 2.4 us: a discarded row, then six rows of equal steps from the dark row, each
* read 1.15 us in.
meas tran y0 find cds at=4.75u
meas tran y1 find cds at=5.95u
meas tran y2 find cds at=7.15u
meas tran y3 find cds at=8.35u
meas tran y4 find cds at=9.55u
meas tran y5 find cds at=10.75u
meas tran col_min min v(xcol.col) from=3.6u to=10.8u

* BEST-FIT LINE
* Row k carries k steps, so the slope is sum((k - 2.5) y_k) / (17.5 step) and the line passes
* through the means. The worst deviation is judged against the measured span.
let ym = (y0 + y1 + y2 + y3 + y4 + y5) / 6
let b = (-2.5 * y0 - 1.5 * y1 - 0.5 * y2 + 0.5 * y3 + 1.5 * y4 + 2.5 * y5) / (17.5 * step_ke)
let a = ym - 2.5 * step_ke * b
let d0 = abs(y0 - a)
let d1 = abs(y1 - a - step_ke * b)
let d2 = abs(y2 - a - 2 * step_ke * b)
let d3 = abs(y3 - a - 3 * step_ke * b)
let d4 = abs(y4 - a - 4 * step_ke * b)
let d5 = abs(y5 - a - 5 * step_ke * b)
let dmax = max(d0, max(d1, max(d2, max(d3, max(d4, d5)))))
let span_mv = abs(y5 - y0) * 1e3
let nl_pct = dmax * 1e3 / span_mv * 100
let uv_per_e = b * 1e3
let cds0_mv = y0 * 1e3
let cds_top_mv = y5 * 1e3
print nl_pct span_mv uv_per_e cds0_mv cds_top_mv col_min
.endc
.end
