* cg: conversion gain at the column output, on transistors (the whole column, code 16).
* After two calibration-state slots: a discarded row, then rows of 0, 2,000, 8,500 and 10,500
* signal electrons (each with the bias charge). uv_per_e = (CDS(2000) - CDS(0)) / 2000, with
* CDS = out_r - out_s after shs opens. DR-1: the pixel's fd -> col gain near the reset level
* (rows 0 and 2,000) and about 300 mV below it (rows 8,500 and 10,500), from the held samples.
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
* rows start at 2.4 us; row k ends its signal sample at 2.4 + 1.2 k + 1.05 us; read at +1.15 us
meas tran c0 find cds at=4.75u
meas tran c2k find cds at=5.95u
meas tran c85 find cds at=7.15u
meas tran c105 find cds at=8.35u
meas tran fd0 find v(xcol.xpix.fd) at=4.74u
meas tran fd2k find v(xcol.xpix.fd) at=5.94u
meas tran fd85 find v(xcol.xpix.fd) at=7.14u
meas tran fd105 find v(xcol.xpix.fd) at=8.34u
meas tran h0 find v(xcol.xcore.hs) at=4.74u
meas tran h2k find v(xcol.xcore.hs) at=5.94u
meas tran h85 find v(xcol.xcore.hs) at=7.14u
meas tran h105 find v(xcol.xcore.hs) at=8.34u
meas tran fdrst find v(xcol.xpix.fd) at=4.09u
let uv_per_e = (c2k - c0) / 2000 * 1e6
let gain_fd_col_rst = (h2k - h0) / (fd2k - fd0)
let gain_fd_col_300 = (h105 - h85) / (fd105 - fd85)
let fd_below_rst_mv = (fdrst - fd85) * 1e3
print uv_per_e gain_fd_col_rst gain_fd_col_300 fd_below_rst_mv
.endc
.end
