* settle: signal settling at the signal sample, on transistors (the whole column, code 16). After
* two calibration-state slots (they set pg's empty level with the bias charge), one row of 11,500
* signal electrons plus the bias charge nbias, with shs tracking from 520 ns on (gen_rows.tcl
* "track" mode; rst_b stays high after the row, so fd keeps its level to the end), so
* hs follows col: err_mv = |hs(tx closes + 400 ns) - hs(tx closes + 2 us)|, tx closing at 650 ns.
* step_mv: the step at hs, from col's reset level (col at 510 ns, just before shs and tx open; hs
* then follows col) to hs's final value; 21,500 e- in all keep it >= 500 mV at every corner.
* fd_drift_mv_per_us (DR-5): fd's drift while it floats with its charge, 1 to 2 us after tx closes
* (the reset pmos off, its gate at vdd; no charge arriving; col settled): the reset pmos's and the
* junctions' leakage, hottest at 85 C. Positive = fd rising.
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.include settle.rows.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.tran 1n 5.1u
.control
save xcol.xcore.hs xcol.xcore.hr xcol.xpix.fd xcol.col out_s rst_b
run
* the row starts at 2.4 us; tx closes at 2.4 + 0.65 = 3.05 us
meas tran h400 find v(xcol.xcore.hs) at=3.45u
meas tran hfin find v(xcol.xcore.hs) at=5.05u
meas tran crst find v(xcol.col) at=2.91u
meas tran fd1 find v(xcol.xpix.fd) at=4.05u
meas tran fd2 find v(xcol.xpix.fd) at=5.05u
meas tran col_min min v(xcol.col) from=3.05u to=5.05u
meas tran rstb_min min v(rst_b) from=3.05u to=5.05u
let err_mv = abs(h400 - hfin) * 1e3
let step_mv = (crst - hfin) * 1e3
let fd_drift_mv_per_us = (fd2 - fd1) * 1e3 / 1.0
print err_mv step_mv fd_drift_mv_per_us col_min rstb_min
.endc
.end
