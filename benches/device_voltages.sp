* device voltages: the whole column through a calibration and the column bench's rows, every node saved
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include logic.inc
.include column.rows.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.csparam vlo_half={vdd_lo/2}
.tran 1n 12u
.control
save allv
run

* The terminal differences are taken by benches/device_voltages.tcl from this file, on every
* point the simulator kept.
write device_voltages.raw
let hl = vlo_half
meas tran t_done when v(cal_done)=hl rise=1
let cal_done_us = (t_done - 301n) * 1e6
print cal_done_us
.endc
.end
