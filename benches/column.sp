* column: the whole Alertcolumn with the trim search in d_cosim
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include logic.inc
.include column.rows.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.csparam vlo_half={vdd_lo/2}
.tran 1n 12u
.control
save out_r out_s cal_done th t0 t1 t2 t3 t4 c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 f1_0 f1_1 f1_2 f1_3 f1_4 shr shs tx rst_b pg xcol.col xcol.clk xcol.vrd xcol.xpix.fd vdd @bpgh[i]
run
let cds = v(out_r) - v(out_s)

* ROWS
* Rows start at 4.8 us: a discarded row, dark, 5,000 e-, 10,000 e-, dark, and a dark row whose tx
* stays low. Each is read 1.15 us into its row, 100 ns after shs opens.
meas tran cds_dark1 find cds at=7.15u
meas tran cds_5k find cds at=8.35u
meas tran cds_10k find cds at=9.55u
meas tran cds_dark2 find cds at=10.75u
meas tran cds_notx find cds at=11.95u

* CALIBRATION
let hl = vlo_half
meas tran t_done when v(cal_done)=hl rise=1
let cal_done_us = (t_done - 301n) * 1e6
meas tran b0 find v(th) at=4.7u
meas tran b1 find v(t0) at=4.7u
meas tran b2 find v(t1) at=4.7u
meas tran b3 find v(t2) at=4.7u
meas tran b4 find v(t3) at=4.7u
meas tran b5 find v(t4) at=4.7u
let trim_code = (b0 gt hl) + 2 * (b1 gt hl) + 4 * (b2 gt hl) + 8 * (b3 gt hl) + 16 * (b4 gt hl) + 32 * (b5 gt hl)
meas tran k0 find v(c1_0) at=4.7u
meas tran k1 find v(c1_1) at=4.7u
meas tran k2 find v(c1_2) at=4.7u
meas tran k3 find v(c1_3) at=4.7u
meas tran k4 find v(c1_4) at=4.7u
let c1_code = (k0 gt hl) + 2 * (k1 gt hl) + 4 * (k2 gt hl) + 8 * (k3 gt hl) + 16 * (k4 gt hl)
meas tran q0 find v(c2_0) at=4.7u
meas tran q1 find v(c2_1) at=4.7u
meas tran q2 find v(c2_2) at=4.7u
meas tran q3 find v(c2_3) at=4.7u
meas tran q4 find v(c2_4) at=4.7u
let c2_code = (q0 gt hl) + 2 * (q1 gt hl) + 4 * (q2 gt hl) + 8 * (q3 gt hl) + 16 * (q4 gt hl)
meas tran r0 find v(f1_0) at=4.7u
meas tran r1 find v(f1_1) at=4.7u
meas tran r2 find v(f1_2) at=4.7u
meas tran r3 find v(f1_3) at=4.7u
meas tran r4 find v(f1_4) at=4.7u
let f1_code = (r0 gt hl) + 2 * (r1 gt hl) + 4 * (r2 gt hl) + 8 * (r3 gt hl) + 16 * (r4 gt hl)

* GATE STRESS
* The sample switches, the comparator clock, the transfer gate and the reset pmos take the
* largest gate voltages.
meas tran g1 max v(shr)
meas tran g2 max v(xcol.clk)
meas tran g3 max v(tx)
meas tran g4 max v(xcol.vrd)
let max_vgs_v = max(g1, max(g2, max(g3, g4)))

* PHOTOGATE EMPTY LEVEL
* fd above pg 2 ns before each row's tx starts to fall. After the 10,000 e- row fd is at its lowest
* while pg has emptied, and fd must stay well above pg or the transfer stops short.
let fdpg = v(xcol.xpix.fd) - v(pg)
meas tran m0 find fdpg at=5.448u
meas tran m1 find fdpg at=6.648u
meas tran m2 find fdpg at=7.848u
meas tran m3 find fdpg at=9.048u
meas tran m4 find fdpg at=10.248u
let pg_margin_mv = min(m0, min(m1, min(m2, min(m3, m4)))) * 1e3

* INJECTION
let injection_mv = (cds_dark1 - cds_notx) * 1e3

* PHOTOGATE HOLD CHARGE
* The hold's current integrated over each read row, in electrons put back into pg (current out of
* pg through bpgh); a negative count is taken from pg.
meas tran qh_dark1 integ @bpgh[i] from=6.0u to=7.2u
meas tran qh_5k integ @bpgh[i] from=7.2u to=8.4u
meas tran qh_10k integ @bpgh[i] from=8.4u to=9.6u
meas tran qh_dark2 integ @bpgh[i] from=9.6u to=10.8u
meas tran qh_notx integ @bpgh[i] from=10.8u to=12u
let hold_dark1_e = qh_dark1 / 1.602176634e-19
let hold_5k_e = qh_5k / 1.602176634e-19
let hold_10k_e = qh_10k / 1.602176634e-19
let hold_dark2_e = qh_dark2 / 1.602176634e-19
let hold_notx_e = qh_notx / 1.602176634e-19

let cds_dark1_mv = cds_dark1 * 1e3
let cds_5k_mv = cds_5k * 1e3
let cds_10k_mv = cds_10k * 1e3
let cds_dark2_mv = cds_dark2 * 1e3
let cds_notx_mv = cds_notx * 1e3
print cal_done_us trim_code c1_code c2_code f1_code cds_dark1_mv cds_5k_mv cds_10k_mv cds_dark2_mv max_vgs_v
print pg_margin_mv injection_mv
print cds_notx_mv hold_dark1_e hold_5k_e hold_10k_e hold_dark2_e hold_notx_e
.endc
.end
