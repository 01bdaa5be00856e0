* transfer: the chain's transfer curve from dark to beyond the range, 2,500 e- a row
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.include transfer.rows.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.tran 1n 19.2u
.control
set num_threads=1
save out_r out_s xcol.col
run
let cds = v(out_r) - v(out_s)

* ROWS
* Rows start at 2.4 us: a discarded row, then 0 to 30,000 e- in steps of 2,500, each read 1.15 us in.
meas tran y0 find cds at=4.75u
meas tran y1 find cds at=5.95u
meas tran y2 find cds at=7.15u
meas tran y3 find cds at=8.35u
meas tran y4 find cds at=9.55u
meas tran y5 find cds at=10.75u
meas tran y6 find cds at=11.95u
meas tran y7 find cds at=13.15u
meas tran y8 find cds at=14.35u
meas tran y9 find cds at=15.55u
meas tran y10 find cds at=16.75u
meas tran y11 find cds at=17.95u
meas tran y12 find cds at=19.15u
meas tran col_min min v(xcol.col) from=3.6u to=19.2u
print y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 col_min
.endc
.end
