* power: mean readout power of the column over one row read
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

* POWER
* A discarded row, then the measured row of 5,000 e- from 3.6 to 4.8 us. The comparator's clock
* is stopped, as in readout. The reference is drawn from vdd, so it is inside I(vdd). vdd_lo
* feeds the logic's buffers and is printed apart.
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
