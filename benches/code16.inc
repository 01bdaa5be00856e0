* Static logic inputs of the column for benches without the trim search: code 16 (t4 high, th and
* t0..t3 low), cmp_clk and swap low, cal_done high (the comparator's bias off, as in readout), each through the kit's sg13g2_buf_2 on vdd_lo, as the logic
* drives them; dec loaded by 10 fF (an adc_bridge input and its wire).
vlhi lhi 0 {vdd_lo}
vllo llo 0 0
xbt4 t4 lhi vdd_lo 0 sg13g2_buf_2
xbt3 t3 llo vdd_lo 0 sg13g2_buf_2
xbt2 t2 llo vdd_lo 0 sg13g2_buf_2
xbt1 t1 llo vdd_lo 0 sg13g2_buf_2
xbt0 t0 llo vdd_lo 0 sg13g2_buf_2
xbth th llo vdd_lo 0 sg13g2_buf_2
xbck cmp_clk llo vdd_lo 0 sg13g2_buf_2
xbsw swap llo vdd_lo 0 sg13g2_buf_2
xbdn cal_done lhi vdd_lo 0 sg13g2_buf_2
xcdec dec 0 cap_cmim w=2.58u l=2.58u
