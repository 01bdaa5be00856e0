* column: the whole Alertcolumn channel: pixel, column load and bias, the readout core (the two
* sample-and-holds, the two column followers, the trim DAC), the comparator with its two level
* shifters (cmp_clk, swap) and the return inverter. The core's wiring comes with its extracted
* layout. The trim search logic (rtl/trim_sar.sv) sits outside; th and t0..t4, cmp_clk and swap
* are its outputs on vdd_lo, dec its input.
.subckt column pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo vss
Xpix pg col tx rst_b rs vrd vdd vss pixel
Xload col iref vrd vbn vbc vbp vdd vss col_load
Xcore col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd vss readout_core
Xlsc cmp_clk clk clk_b vdd_lo vdd vss level_shifter
Xlss swap sw sw_b vdd_lo vdd vss level_shifter
* The comparator's q is 1 when its first input is the higher; the return inverter inverts it, so
* out_s goes first: dec = 1 when out_r is above out_s (the logic then keeps the trial bit).
Xcmp out_s out_r clk sw sw_b q vbn cal_done vdd_lo vdd vss comparator
Xinv q dec vdd_lo vss return_inverter
* The column line's load of the other pixels of the array: 2 pF (cap_cmim, 36.5 um square), the
* benches' convention, here because col is inside the column.
XCline col vss cap_cmim w=36.51u l=36.51u
.ends column
