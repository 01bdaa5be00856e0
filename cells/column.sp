.subckt column pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo vss
Xpix pg col tx rst_b rs vrd vdd vss pixel
Xload col iref vrd vbn vbc vbp vdd vss col_load
Xcore col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd vss readout_core
Xlsc cmp_clk clk clk_b vdd_lo vdd vss level_shifter
Xlss swap sw sw_b vdd_lo vdd vss level_shifter
* out_s goes first, because the return inverter inverts q: dec = 1 when out_r is above out_s.
Xcmp out_s out_r clk sw sw_b q vbn cal_done vdd_lo vdd vss comparator
Xinv q dec vdd_lo vss return_inverter
XCline col vss cap_cmim w=36.51u l=36.51u      $ 2 pF of the array's other pixels
.ends column
