* settle: signal settling at the signal sample, 500 mV step, read after two dark rows
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.if (large_fd == 1)
.include settle_large_fd.rows.inc
.else
.include settle.rows.inc
.endif
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column

* MEASURED ROW'S CHARGE
* The column leaves calibration, reads two dark rows and then the measured row, whose shs keeps
* tracking after tx closes. Its charge is a 10 ns pulse of v(n_e) electrons (vne, in the rows
* file) on q_early (8 ns after tx rises, where the row generator puts it) or on q_late (40 ns after
* tx rises, tx still fully high), as late selects. The control section sets vne so that the signal
* hold moves by 500 mV at this corner.
vlate late 0 0
bpgt pg 0 i = v(n_e) * 1.602176634e-11 * ((1 - v(late)) * v(q_early) + v(late) * v(q_late))

.tran 1n 7.5u
.control
save xcol.xcore.hs xcol.xpix.fd xcol.col xcol.vrd xcol.xload.nl xcol.vbc vdd tx out_r n_e

* TIMES
* The measured row starts at 4.8 us and tx closes at 5.45 us. The figure is hs 400 ns after tx
* closes against hs 2 us after it, the final value. col's reset level is read at 5.31 us, before
* tx opens. rst_b stays high after the row, so fd keeps its charge to the end.

* STEP OF 500 MV
* A first run with the charge of the row lines, then the charge scaled to a 500 mV step. The chain
* is linear within 0.2 % over 500 mV, so one scaling puts the step within 1 mV.
run
meas tran n0 find v(n_e) at=1u
meas tran crst0 find v(xcol.col) at=5.31u
meas tran hfin0 find v(xcol.xcore.hs) at=7.45u
let n_500 = n0 * 0.5 / (crst0 - hfin0)
alter vne dc = $&n_500

* CHARGE AT THE WINDOW'S START
run
wrdata settle_wave.txt v(tx) v(xcol.xpix.fd) v(xcol.col) v(xcol.xcore.hs)
meas tran h400 find v(xcol.xcore.hs) at=5.85u
meas tran hfin find v(xcol.xcore.hs) at=7.45u
meas tran crst find v(xcol.col) at=5.31u
meas tran n_run find v(n_e) at=1u
let err_early_mv = abs(h400 - hfin) * 1e3
let step_mv = (crst - hfin) * 1e3
let n_step = n_run

* RESET LEVEL
* fd just before tx opens: the rail plus the lift at the reset pmos's turn-off.
meas tran fdrst find v(xcol.xpix.fd) at=5.31u
meas tran vrd find v(xcol.vrd) at=5.31u
meas tran vdd_v find v(vdd) at=5.31u
let lift_mv = (fdrst - vrd) * 1e3
let vrd_margin_mv = (vdd_v - vrd) * 1e3
let fd_below_vdd_mv = (vdd_v - fdrst) * 1e3

* FD DRIFT
* fd floats with its charge 1 to 2 us after tx closes: the reset pmos's and the junctions' leakage.
meas tran fd1 find v(xcol.xpix.fd) at=6.45u
meas tran fd2 find v(xcol.xpix.fd) at=7.45u
let fd_drift_mv_per_us = (fd2 - fd1) * 1e3

* FOLLOWER SOURCE ROOM
* out_r holds the reset level, the highest that a column follower's output reaches.
meas tran outr_rst find v(out_r) at=5.31u

* LOAD AT COL'S LOWEST
meas tran col_low find v(xcol.col) at=7.45u
meas tran nl_low find v(xcol.xload.nl) at=7.45u

* CHARGE 40 NS AFTER TX RISES
alter vlate dc = 1
run
meas tran h400 find v(xcol.xcore.hs) at=5.85u
meas tran hfin find v(xcol.xcore.hs) at=7.45u
meas tran crst find v(xcol.col) at=5.31u
let err_late_mv = abs(h400 - hfin) * 1e3
let step_late_mv = (crst - hfin) * 1e3

* The row's figure is the worse of the two arrivals.
let err_early_mv = tran2.err_early_mv
let err_mv = err_early_mv
if err_late_mv > err_early_mv
  let err_mv = err_late_mv
end
let step_mv = tran2.step_mv
let n_step = tran2.n_step
let lift_mv = tran2.lift_mv
let vrd_margin_mv = tran2.vrd_margin_mv
let fd_below_vdd_mv = tran2.fd_below_vdd_mv
let fd_drift_mv_per_us = tran2.fd_drift_mv_per_us
let col_low = tran2.col_low
print err_mv err_early_mv err_late_mv step_mv step_late_mv n_step lift_mv vrd_margin_mv fd_below_vdd_mv fd_drift_mv_per_us col_low

* The saturation voltages come from an operating point at the same bias: they follow vbn and vbc,
* which hold through the row.
op
let unit_margin_mv = (tran2.nl_low - @n.xcol.xload.xml1.nsg13_hv_nmos[vdss]) * 1e3
let cascode_margin_mv = (tran2.col_low - tran2.nl_low - @n.xcol.xload.xmlc.nsg13_hv_nmos[vdss]) * 1e3
let vbc_v = v(xcol.vbc)

* The column load's pmos diode runs at the followers' source units' size and current density, so
* its saturation voltage stands for theirs, which the extracted core does not name.
let psf_room_mv = (tran2.vdd_v - tran2.outr_rst - abs(@n.xcol.xload.xmpd.nsg13_hv_pmos[vdss])) * 1e3
print unit_margin_mv cascode_margin_mv vbc_v psf_room_mv
.endc
.end
