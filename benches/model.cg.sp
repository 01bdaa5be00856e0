model cg: the conversion gain of the whole column, on the rows of the cg bench up to its 2,000 e- row
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/column.sp
.include @ROOT@/benches/common.inc
.include @ROOT@/benches/code16.inc
.include @ROOT@/benches/cg.rows.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.tran 1n 6u
.control
set num_threads=1
save out_r out_s
run

* CDS OF THE DARK AND 2,000 E- ROWS
meas tran out_r_dark find v(out_r) at=4.75u
meas tran out_s_dark find v(out_s) at=4.75u
meas tran out_r_lit find v(out_r) at=5.95u
meas tran out_s_lit find v(out_s) at=5.95u
print out_r_dark out_s_dark out_r_lit out_s_lit
.endc
.end
