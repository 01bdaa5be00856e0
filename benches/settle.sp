* settle: signal settling at the signal sample, with shs tracking after tx closes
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
.tran 1n 5.1u
.control
save xcol.xcore.hs xcol.xpix.fd xcol.col xcol.vrd xcol.xload.nl xcol.vbc vdd rst_b tx out_r
run
wrdata settle_wave.txt v(tx) v(xcol.xpix.fd) v(xcol.col) v(xcol.xcore.hs)

* SETTLING
* The row starts at 2.4 us and tx closes at 3.05 us. hs follows col from 520 ns on and rst_b stays
* high after the row, so fd keeps its charge to the end.
meas tran h400 find v(xcol.xcore.hs) at=3.45u
meas tran hfin find v(xcol.xcore.hs) at=5.05u
meas tran crst find v(xcol.col) at=2.91u
let err_mv = abs(h400 - hfin) * 1e3
let step_mv = (crst - hfin) * 1e3

* COLUMN ALONE
* fd still moves after tx closes (charge left on pg drains through the transfer gate). Taking
* that motion out at the chain's own gain, fd to hs over the row, leaves the column's settling.
meas tran fd400 find v(xcol.xpix.fd) at=3.45u
meas tran fdfin find v(xcol.xpix.fd) at=5.05u
meas tran fdpre find v(xcol.xpix.fd) at=2.91u
let gain_fd_hs = (crst - hfin) / (fdpre - fdfin)
let column_err_mv = abs((h400 - hfin) - gain_fd_hs * (fd400 - fdfin)) * 1e3

* RESET LEVEL
* fd just before tx opens: the rail plus the lift at the reset pmos's turn-off.
let fdrst = fdpre
meas tran vrd find v(xcol.vrd) at=2.91u
meas tran vdd_v find v(vdd) at=2.91u
let lift_mv = (fdrst - vrd) * 1e3
let vrd_margin_mv = (vdd_v - vrd) * 1e3
let fd_below_vdd_mv = (vdd_v - fdrst) * 1e3

* FD DRIFT
* fd floats with its charge 1 to 2 us after tx closes: the reset pmos's and the junctions' leakage.
meas tran fd1 find v(xcol.xpix.fd) at=4.05u
meas tran fd2 find v(xcol.xpix.fd) at=5.05u
let fd_drift_mv_per_us = (fd2 - fd1) * 1e3

* FOLLOWER SOURCE ROOM
* out_r holds the reset level, the highest that a column follower's output reaches.
meas tran outr_rst find v(out_r) at=2.91u

* LOAD AT COL'S LOWEST
meas tran col_low find v(xcol.col) at=5.05u
meas tran nl_low find v(xcol.xload.nl) at=5.05u
print err_mv column_err_mv step_mv lift_mv vrd_margin_mv fd_below_vdd_mv fd_drift_mv_per_us col_low

* The saturation voltages come from an operating point at the same bias: they follow vbn and vbc,
* which hold through the row.
op
let unit_margin_mv = (tran1.nl_low - @n.xcol.xload.xml1.nsg13_hv_nmos[vdss]) * 1e3
let cascode_margin_mv = (tran1.col_low - tran1.nl_low - @n.xcol.xload.xmlc.nsg13_hv_nmos[vdss]) * 1e3
let vbc_v = v(xcol.vbc)

* The column load's pmos diode runs at the followers' source units' size and current density, so
* its saturation voltage stands for theirs, which the extracted core does not name.
let psf_room_mv = (tran1.vdd_v - tran1.outr_rst - abs(@n.xcol.xload.xmpd.nsg13_hv_pmos[vdss])) * 1e3
print unit_margin_mv cascode_margin_mv vbc_v psf_room_mv
.endc
.end
