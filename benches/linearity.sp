* linearity: chain nonlinearity, pixel to column output, on transistors (the whole column, code
* 16). After two calibration-state slots: a discarded dark row, then rows of 0, 3,700, 7,400,
* 11,100, 14,800 and 18,500 signal electrons (each with the 10,000 e- bias charge), spanning about
* 500 mV of CDS above the dark level at tt. CDS = out_r - out_s, read 1.15 us into each row (out_s held from 1.05 us).
* nl_pct: the least-squares line of CDS against signal electrons through the six points; the worst
* deviation from it as a percentage of the measured span, |CDS(18,500) - CDS(0)| (span_mv, also
* printed: the specification's 500 mV is the intended span, the measured one is what is judged).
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
* rows start at 2.4 us, the measured ones at 3.6 + 1.2 k us (k = 0..5); read at + 1.15 us
meas tran y0 find cds at=4.75u
meas tran y1 find cds at=5.95u
meas tran y2 find cds at=7.15u
meas tran y3 find cds at=8.35u
meas tran y4 find cds at=9.55u
meas tran y5 find cds at=10.75u
meas tran col_min min v(xcol.col) from=3.6u to=10.8u
* x in thousands of electrons: 0 3.7 7.4 11.1 14.8 18.5; mean 9.25;
* sum of (x - 9.25)^2 = 2 (9.25^2 + 5.55^2 + 1.85^2) = 239.575
let ym = (y0 + y1 + y2 + y3 + y4 + y5) / 6
let b = (-9.25 * y0 - 5.55 * y1 - 1.85 * y2 + 1.85 * y3 + 5.55 * y4 + 9.25 * y5) / 239.575
let a = ym - 9.25 * b
let d0 = abs(y0 - a)
let d1 = abs(y1 - a - 3.7 * b)
let d2 = abs(y2 - a - 7.4 * b)
let d3 = abs(y3 - a - 11.1 * b)
let d4 = abs(y4 - a - 14.8 * b)
let d5 = abs(y5 - a - 18.5 * b)
let dmax = max(d0, max(d1, max(d2, max(d3, max(d4, d5)))))
let span_mv = abs(y5 - y0) * 1e3
let nl_pct = dmax * 1e3 / span_mv * 100
let uv_per_e = b * 1e3
let cds0_mv = y0 * 1e3
let cds_top_mv = y5 * 1e3
print nl_pct span_mv uv_per_e cds0_mv cds_top_mv col_min
.endc
.end
