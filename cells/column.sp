.include pixel.sp
.include pixel_large_fd.sp
.subckt column pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo vss
* PIXEL
* large_fd (1) selects the pixel with the larger floating diffusion, the column's second mode.
.if (large_fd == 1)
Xpix pg col tx rst_b rs vrd vdd vss pixel_large_fd
.else
Xpix pg col tx rst_b rs vrd vdd vss pixel
.endif

* COLUMN CIRCUITS
Xload col iref vrd vbn vbc vbp vdd vss col_load
Xcore col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd vss readout_core
Xlsc cmp_clk clk clk_b vdd_lo vdd vss level_shifter
Xlss swap sw sw_b vdd_lo vdd vss level_shifter
* out_s goes first, because the return inverter inverts q: dec = 1 when out_r is above out_s.
Xcmp out_s out_r clk sw sw_b q vbn cal_done vdd_lo vdd vss comparator
Xinv q dec vdd_lo vss return_inverter
XCline col vss cap_cmim w=36.51u l=36.51u      $ 2 pF of the array's other pixels

* WIRES BETWEEN BLOCKS
* Metal2 at 0.2 fF/um, as in the pixel. Floorplan below the array, top down: col_load, the
* readout core, the comparator with its level shifters and return inverter, then the logic's pins.
Cwcol col vss 12f                                        $ 60 um: array's lower edge to the load and core
Cwvrd vrd vss 12f                                        $ 60 um: reset rail up to the array
Cwvbc vbc vss 12f                                        $ 60 um: load to core
Cwvbp vbp vss 12f
Cwvbn vbn vss 20f                                        $ 100 um: load past the core to the comparator
Cwiref iref vss 8f                                       $ 40 um: pin to the load
Cwoutr out_r vss 8f                                      $ 40 um: core to comparator
Cwouts out_s vss 8f
Cwclk clk vss 4f                                         $ 20 um: level shifter to comparator
Cwsw sw vss 4f
Cwswb sw_b vss 4f
Cwq q vss 1f                                             $ 5 um: comparator to return inverter
Cwdec dec vss 4f                                         $ 20 um: to the logic's pin
Cwshr shr vss 10f                                        $ 50 um: row driver pins to the core
Cwshs shs vss 10f
Cwth th vss 10f                                          $ 50 um: trim lines from the logic's pins
Cwt0 t0 vss 10f
Cwt1 t1 vss 10f
Cwt2 t2 vss 10f
Cwt3 t3 vss 10f
Cwt4 t4 vss 10f
.ends column
