* column: the whole Alertcolumn channel: pixel, column load and bias, the readout core (the two
* sample-and-holds, the two column followers, the trim DAC), the comparator with its two level
* shifters (cmp_clk, swap) and the return inverter, plus the estimated wire loads of the core
* (kit cparasitic; removed when the core's layout lands). The trim search logic (rtl/trim_sar.sv)
* sits outside; th and t0..t4, cmp_clk and swap are its outputs on vdd_lo, dec its input.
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
* Estimated wire loads of the core (a first floorplan of about 120 x 80 um, 0.1 fF/um on Metal2-3):
* col across the core 100 um; out_r, out_s 60 um each to the comparator and the DAC; the DAC's
* code lines 40 um each. (hr and hs lie inside the core, beside their 1 pF; not estimated here.)
XWcol col vss cparasitic c=10f
* The column line's load of the other pixels of the array: 2 pF (cap_cmim, 36.5 um square), the
* benches' convention, here because col is inside the column.
XCline col vss cap_cmim w=36.51u l=36.51u
XWout_r out_r vss cparasitic c=6f
XWout_s out_s vss cparasitic c=6f
XWth th vss cparasitic c=4f
XWt0 t0 vss cparasitic c=4f
XWt1 t1 vss cparasitic c=4f
XWt2 t2 vss cparasitic c=4f
XWt3 t3 vss cparasitic c=4f
XWt4 t4 vss cparasitic c=4f
.ends column
