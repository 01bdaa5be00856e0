model pixel: fd's capacitance, the transfer's share, the follower's gain and col's source resistance, on col_load with the core as load
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/pixel.sp
.include @ROOT@/cells/pixel_large_fd.sp
.include @ROOT@/benches/common.inc
.if (large_fd == 1)
xpix pg col tx rst_b rs vrd vdd 0 pixel_large_fd
.else
xpix pg col tx rst_b rs vrd vdd 0 pixel
.endif
xload col iref vrd vbn vbc vbp vdd 0 col_load
xcore col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd 0 readout_core
xcline col 0 cap_cmim w=36.51u l=36.51u
icol col 0 dc 0                                          $ probe for col's source resistance, idle in the transient

* CODE 16
vlhi lhi 0 {vdd_lo}
vllo llo 0 0
xbt4 t4 lhi vdd_lo 0 sg13g2_buf_2
xbt3 t3 llo vdd_lo 0 sg13g2_buf_2
xbt2 t2 llo vdd_lo 0 sg13g2_buf_2
xbt1 t1 llo vdd_lo 0 sg13g2_buf_2
xbt0 t0 llo vdd_lo 0 sg13g2_buf_2
xbth th llo vdd_lo 0 sg13g2_buf_2

* ROWS
* A slot in reset with tx high from the start and pg held (benches/common.inc), then four rows
* at 1.2, 2.4, 3.6 and 4.8 us: a dark transfer, 2,000 e- through the transfer gate, 2,000 e- into
* fd with tx low, and a step of about 500 mV of CDS into fd with shs left tracking (16,000 e-,
* or 21,000 e- with the large fd).
.param fd_step_e = {large_fd == 1 ? 21000 : 16000}
.csparam large_fd = {large_fd}
vrst rst_s 0 pwl( 0n 0 1300n 0 1302n {vdd} 2398n {vdd} 2400n 0 2500n 0 2502n {vdd} 3598n {vdd}
+ 3600n 0 3700n 0 3702n {vdd} 4798n {vdd} 4800n 0 4900n 0 4902n {vdd} )
vtx tx_s 0 pwl( 0n {vtx} 650n {vtx} 652n 0 1720n 0 1722n {vtx} 1850n {vtx} 1852n 0 2920n 0
+ 2922n {vtx} 3050n {vtx} 3052n 0 )
vpgh pgh 0 pwl( 0n 1 1725.5n 1 1726n 0 1848.5n 0 1849n 1 2925.5n 1 2926n 0 3048.5n 0 3049n 1 )
vshr shr_s 0 pwl( 0n {vdd} 1700n {vdd} 1701n 0 2550n 0 2551n {vdd} 2900n {vdd} 2901n 0 3750n 0
+ 3751n {vdd} 4100n {vdd} 4101n 0 4950n 0 4951n {vdd} 5300n {vdd} 5301n 0 )
vshs shs_s 0 pwl( 0n {vdd} 1200n {vdd} 1201n 0 1720n 0 1721n {vdd} 2250n {vdd} 2251n 0 2920n 0
+ 2921n {vdd} 3450n {vdd} 3451n 0 4120n 0 4121n {vdd} 4650n {vdd} 4651n 0 5320n 0 5321n {vdd} )

* CHARGE
* Electrons in are current out of the node, in 10 ns pulses as the row benches deliver them.
* ifd reaches the pixel's own fd by its flattened name, xpix.fd, which ngspice joins to the
* subcircuit's node, so the pixel file stays as it is.
ipg pg 0 pwl( 0n 0 2927n 0 2928n 3.20435e-08 2937n 3.20435e-08 2938n 0 )
ifd xpix.fd 0 pwl( 0n 0 4123n 0 4124n 3.20435e-08 4133n 3.20435e-08 4134n 0
+ 5323n 0 5324n {fd_step_e * 1.602176634e-19 / 10n} 5333n {fd_step_e * 1.602176634e-19 / 10n} 5334n 0 )

.tran 1n 6.5u
.control
set num_threads=1
save xpix.fd col out_s
run

* DARK AND LIT TRANSFERS
meas tran fd_dark_pre find v(xpix.fd) at=1.699u
meas tran fd_dark_post find v(xpix.fd) at=2.249u
meas tran fd_lit_pre find v(xpix.fd) at=2.899u
meas tran fd_lit_post find v(xpix.fd) at=3.449u

* CHARGE ON FD
meas tran fd_inj_pre find v(xpix.fd) at=4.099u
meas tran fd_inj_post find v(xpix.fd) at=4.649u
meas tran col_inj_pre find v(col) at=4.099u
meas tran col_inj_post find v(col) at=4.649u

* STEP AT OUT_S
* Crossings at 20 and 80 % of the step give the slew, and at 40 and 10 mV from the final level
* the pole. The final level is read 1.1 us after the charge. out_s still drifts by about 1 mV/us
* there while col moves 0.1 mV/us (tt), so the tail below a few mV is not the pole's.
meas tran out_step_pre find v(out_s) at=5.32u
meas tran out_step_final find v(out_s) at=6.43u
let level_20 = out_step_pre - 0.2 * (out_step_pre - out_step_final)
let level_80 = out_step_pre - 0.8 * (out_step_pre - out_step_final)
let level_40mv = out_step_final + 0.04
let level_10mv = out_step_final + 0.01
meas tran t_20 when v(out_s)=$&level_20 fall=1 from=5.32u
meas tran t_80 when v(out_s)=$&level_80 fall=1 from=5.32u
meas tran t_40mv when v(out_s)=$&level_40mv fall=1 from=5.32u
meas tran t_10mv when v(out_s)=$&level_10mv fall=1 from=5.32u

print fd_dark_pre fd_dark_post fd_lit_pre fd_lit_post fd_inj_pre fd_inj_post col_inj_pre col_inj_post
print out_step_pre out_step_final t_20 t_80 t_40mv t_10mv
print large_fd

* COL'S SOURCE RESISTANCE
* Operating points with fd held at its reset level: 0.25 uA into col and then out of it. The
* follower, its row select and the load all count, as the core sees them.
alter @icol[dc] = -0.25u
op
let col_in = v(col)
print col_in
alter @icol[dc] = 0.25u
op
let col_out = v(col)
print col_out
.endc
.end
