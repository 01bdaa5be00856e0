* The trim search logic in d_cosim (Icarus, rtl/trim_sar_cosim.sv built by the Makefile into
* build/rtl/trim_sar_cosim.vvp), with the bench clock (10 MHz, 2 ns edges) and rst_n (rising at
* 300 ns) entering through adc_bridge, dec from the column through adc_bridge, and every logic
* output reaching the analog through the kit's sg13g2_buf_2 on vdd_lo (the dac_bridge only turns
* the logic's levels into the buffers' inputs). c1, c2 and f1 (the coarse runs' and fine run 1's results) are for observation.
vclk clk_s 0 pulse(0 {vdd_lo} 50n 2n 2n 48n 100n)
vrstn rstn_s 0 pwl(0 0 300n 0 302n {vdd_lo})
.model abr adc_bridge in_low={0.25*vdd_lo} in_high={0.75*vdd_lo} rise_delay=1n fall_delay=1n
Aadc [dec rstn_s clk_s] [dec_d rst_d clk_d] abr
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"]
Acosim [dec_d rst_d clk_d] [f1_4d f1_3d f1_2d f1_1d f1_0d c2_4d c2_3d c2_2d c2_1d c2_0d c1_4d c1_3d c1_2d c1_1d c1_0d done_d swap_d cclk_d t5_d t4_d t3_d t2_d t1_d t0_d] cosim
.model dbr dac_bridge out_low=0 out_high={vdd_lo} out_undef={vdd_lo/2} t_rise=0.5n t_fall=0.5n
Adac [done_d swap_d cclk_d t5_d t4_d t3_d t2_d t1_d t0_d c1_4d c1_3d c1_2d c1_1d c1_0d c2_4d c2_3d c2_2d c2_1d c2_0d f1_4d f1_3d f1_2d f1_1d f1_0d] [done_i swap_i cclk_i t5_i t4_i t3_i t2_i t1_i t0_i c1_4 c1_3 c1_2 c1_1 c1_0 c2_4 c2_3 c2_2 c2_1 c2_0 f1_4 f1_3 f1_2 f1_1 f1_0] dbr
* trim[0] drives th, trim[5:1] drive t0..t4
xbth th t0_i vdd_lo 0 sg13g2_buf_2
xbt0 t0 t1_i vdd_lo 0 sg13g2_buf_2
xbt1 t1 t2_i vdd_lo 0 sg13g2_buf_2
xbt2 t2 t3_i vdd_lo 0 sg13g2_buf_2
xbt3 t3 t4_i vdd_lo 0 sg13g2_buf_2
xbt4 t4 t5_i vdd_lo 0 sg13g2_buf_2
xbck cmp_clk cclk_i vdd_lo 0 sg13g2_buf_2
xbsw swap swap_i vdd_lo 0 sg13g2_buf_2
xbdn cal_done done_i vdd_lo 0 sg13g2_buf_2
xcdn cal_done 0 cap_cmim w=2.58u l=2.58u
rc14 c1_4 0 1meg
rc13 c1_3 0 1meg
rc12 c1_2 0 1meg
rc11 c1_1 0 1meg
rc10 c1_0 0 1meg
rc24 c2_4 0 1meg
rc23 c2_3 0 1meg
rc22 c2_2 0 1meg
rc21 c2_1 0 1meg
rc20 c2_0 0 1meg
rf14 f1_4 0 1meg
rf13 f1_3 0 1meg
rf12 f1_2 0 1meg
rf11 f1_1 0 1meg
rf10 f1_0 0 1meg
xcdec dec 0 cap_cmim w=2.58u l=2.58u
