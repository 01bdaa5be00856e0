* cg: conversion gain at the column output, and the pixel's gain near and below its reset level
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.include cg.rows.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.tran 1n 8.4u
.control
run
let cds = v(out_r) - v(out_s)

* CONVERSION GAIN
* Rows start at 2.4 us: a discarded row, then 0, 2,000, 6,500 and 8,500 e-, each read 1.15 us in.
meas tran c0 find cds at=4.75u
meas tran c2k find cds at=5.95u
meas tran c65 find cds at=7.15u
meas tran c85 find cds at=8.35u

* FOLLOWER GAIN
* fd to col near the reset level (0 and 2,000 e-) and about 300 mV below it (6,500 and 8,500 e-),
* from the held samples
meas tran fd0 find v(xcol.xpix.fd) at=4.74u
meas tran fd2k find v(xcol.xpix.fd) at=5.94u
meas tran fd65 find v(xcol.xpix.fd) at=7.14u
meas tran fd85 find v(xcol.xpix.fd) at=8.34u
meas tran h0 find v(xcol.xcore.hs) at=4.74u
meas tran h2k find v(xcol.xcore.hs) at=5.94u
meas tran h65 find v(xcol.xcore.hs) at=7.14u
meas tran h85 find v(xcol.xcore.hs) at=8.34u
meas tran fdrst find v(xcol.xpix.fd) at=4.09u
let uv_per_e = (c2k - c0) / 2000 * 1e6
let gain_fd_col_rst = (h2k - h0) / (fd2k - fd0)
let gain_fd_col_300 = (h85 - h65) / (fd85 - fd65)
let fd_below_rst_mv = (fdrst - (fd65 + fd85) / 2) * 1e3
print uv_per_e gain_fd_col_rst gain_fd_col_300 fd_below_rst_mv
.endc
.end
