* power: mean readout power of the column over one row read, on transistors (the whole column,
* code 16, cmp_clk held low by code16.inc: the comparator's clock is stopped in readout). After
* two calibration-state slots: a discarded dark row, then the measured row of 5,000 signal
* electrons (plus the bias charge), 3.6-4.8 us.
* readout_uw = mean of vdd x I(vdd) over the row. The 5 uA reference (iref in common.inc) is a
* current source from node vdd, so it is drawn from the vdd source and already inside I(vdd): its
* 16.5 uW at 3.3 V is counted once. idd_ua: the mean vdd current over the row. lo_uw: vdd_lo's
* power (the logic's static buffers), printed apart: it is not the column's.
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.include power.rows.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
.tran 1n 4.8u
.control
save i(vdd) i(vlo) vdd vdd_lo
run
let pdd = -v(vdd) * i(vdd)
let plo = -v(vdd_lo) * i(vlo)
meas tran idd avg i(vdd) from=3.6u to=4.8u
meas tran pwr avg pdd from=3.6u to=4.8u
meas tran pwrlo avg plo from=3.6u to=4.8u
let idd_ua = -idd * 1e6
let readout_uw = pwr * 1e6
let lo_uw = pwrlo * 1e6
print readout_uw idd_ua lo_uw
.endc
.end
