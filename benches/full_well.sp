* full_well: the charge that moves out_r - out_s by 500 mV from the dark row, and pg's margin there
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.if (large_fd == 1)
.include full_well_large_fd.rows.inc
.else
.include full_well.rows.inc
.endif
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column

* ROW CHARGES
* The lit rows of the row file, first and step: 13,000 to 27,000 e- (large fd) or 9,000 to
* 19,000 e- (base), which bracket 500 mV at every corner.
.csparam first_e = {large_fd == 1 ? 13000 : 9000}
.csparam step_e = {large_fd == 1 ? 3500 : 2500}
.tran 1n 10.8u
.control
set num_threads=1
save out_r out_s pg xcol.xpix.fd
run
let cds = v(out_r) - v(out_s)
let fdpg = v(xcol.xpix.fd) - v(pg)

* ROWS
* Rows start at 2.4 us: a discarded row, the dark row, then five lit rows, each read 1.15 us in.
* fd above pg is taken 2 ns before each row's tx starts to fall.
meas tran y0 find cds at=4.75u
meas tran y1 find cds at=5.95u
meas tran y2 find cds at=7.15u
meas tran y3 find cds at=8.35u
meas tran y4 find cds at=9.55u
meas tran y5 find cds at=10.75u
meas tran m0 find fdpg at=4.248u
meas tran m1 find fdpg at=5.448u
meas tran m2 find fdpg at=6.648u
meas tran m3 find fdpg at=7.848u
meas tran m4 find fdpg at=9.048u
meas tran m5 find fdpg at=10.248u
meas tran fd0 find v(xcol.xpix.fd) at=4.248u
meas tran fd1 find v(xcol.xpix.fd) at=5.448u
meas tran fd2 find v(xcol.xpix.fd) at=6.648u
meas tran fd3 find v(xcol.xpix.fd) at=7.848u
meas tran fd4 find v(xcol.xpix.fd) at=9.048u
meas tran fd5 find v(xcol.xpix.fd) at=10.248u

* INTERPOLATION
* Linear between the two rows that bracket 500 mV. A level outside the rows prints no full well,
* so the row fails as missing.
let rise = vector(6)
let rise[0] = 0
let rise[1] = y1 - y0
let rise[2] = y2 - y0
let rise[3] = y3 - y0
let rise[4] = y4 - y0
let rise[5] = y5 - y0
let margin = vector(6)
let margin[0] = m0
let margin[1] = m1
let margin[2] = m2
let margin[3] = m3
let margin[4] = m4
let margin[5] = m5
let fd = vector(6)
let fd[0] = fd0
let fd[1] = fd1
let fd[2] = fd2
let fd[3] = fd3
let fd[4] = fd4
let fd[5] = fd5
let charge = vector(6)
let charge[0] = 0
let charge[1] = first_e
let charge[2] = first_e + step_e
let charge[3] = first_e + 2 * step_e
let charge[4] = first_e + 3 * step_e
let charge[5] = first_e + 4 * step_e
let found = 0
let k = 2
while k < 6
  if rise[k] >= 0.5
    if rise[k - 1] < 0.5
      let share = (0.5 - rise[k - 1]) / (rise[k] - rise[k - 1])
      let full_well_e = charge[k - 1] + share * (charge[k] - charge[k - 1])
      let pg_margin_mv = (margin[k - 1] + share * (margin[k] - margin[k - 1])) * 1e3
      let fd_swing_mv = (fd[0] - fd[k - 1] - share * (fd[k] - fd[k - 1])) * 1e3
      let found = 1
    end
    break
  end
  let k = k + 1
end
let cds_top_mv = rise[5] * 1e3
let cds_first_mv = rise[1] * 1e3
print cds_first_mv cds_top_mv
if found
  print full_well_e pg_margin_mv fd_swing_mv
else
  echo "full_well: out_r - out_s does not cross 500 mV above the dark row between the lit rows"
end
.endc
.end
