model range: out_r - out_s of the whole column over the linearity bench's rows, about 500 mV of CDS
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/column.sp
.include @ROOT@/benches/common.inc
.include @ROOT@/benches/code16.inc
.include @RANGE_ROWS@
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.tran 1n 10.8u
.control
set num_threads=1
save out_r out_s
run
let cds = v(out_r) - v(out_s)

* ROWS
* A discarded row from 2.4 us, then the linearity bench's rows for this pixel, each read 1.15 us in.
meas tran y0 find cds at=4.75u
meas tran y1 find cds at=5.95u
meas tran y2 find cds at=7.15u
meas tran y3 find cds at=8.35u
meas tran y4 find cds at=9.55u
meas tran y5 find cds at=10.75u
print y0 y1 y2 y3 y4 y5
.endc
.end
