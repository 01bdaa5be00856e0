model decision: cmp_clk rising to dec, on the core's outputs at two codes either side of the balance
.include @HEADER@
.include @NETLIST@
.param col_rst=@COL_RST_V@ r_col=@R_COL_OHM@ code_up=@CODE_UP@ code_down=@CODE_DOWN@

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd_lo}
iref vdd iref 5u
vcolb colb_s 0 {col_rst}
rcolb colb_s colb 1k
xload colb iref vrd vbn vbc vbp vdd 0 col_load

* COLUMN SOURCE
vcol col_s 0 {col_rst}
rcol col_s col {r_col}
xcline col 0 cap_cmim w=36.51u l=36.51u

* CORE AND COMPARATOR AS IN THE COLUMN
* Both holds track, as in the coarse search. out_s goes first, so dec = 1 when out_r is above.
vsh sh_s 0 {vdd}
rshr sh_s shr 500
rshs sh_s shs 500
xcore col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd 0 readout_core
xcor out_r 0 cap_cmim w=25.82u l=25.82u
xcos out_s 0 cap_cmim w=25.82u l=25.82u
xlsc cmp_clk clk clk_b vdd_lo vdd 0 level_shifter
xlss swap sw sw_b vdd_lo vdd 0 level_shifter
xcmp out_s out_r clk sw sw_b q vbn cal_done vdd_lo vdd 0 comparator
xinv q dec vdd_lo 0 return_inverter
xcdec dec 0 cap_cmim w=2.58u l=2.58u                     $ 10 fF, an adc_bridge input and its wire

* LOGIC LINES
* Trials alternate between code_up (out_r above out_s) and code_down, in half units, each applied
* 100 ns before cmp_clk rises, as the search applies them. Clock rises at 200, 400, 600 and 800 ns.
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.param lo = 'vdd_lo'
vth cth 0 pwl( 0n {lo * bit(code_up, 1)} 300n {lo * bit(code_up, 1)} 302n {lo * bit(code_down, 1)}
+ 500n {lo * bit(code_down, 1)} 502n {lo * bit(code_up, 1)} 700n {lo * bit(code_up, 1)} 702n {lo * bit(code_down, 1)} )
vt0 ct0 0 pwl( 0n {lo * bit(code_up, 2)} 300n {lo * bit(code_up, 2)} 302n {lo * bit(code_down, 2)}
+ 500n {lo * bit(code_down, 2)} 502n {lo * bit(code_up, 2)} 700n {lo * bit(code_up, 2)} 702n {lo * bit(code_down, 2)} )
vt1 ct1 0 pwl( 0n {lo * bit(code_up, 4)} 300n {lo * bit(code_up, 4)} 302n {lo * bit(code_down, 4)}
+ 500n {lo * bit(code_down, 4)} 502n {lo * bit(code_up, 4)} 700n {lo * bit(code_up, 4)} 702n {lo * bit(code_down, 4)} )
vt2 ct2 0 pwl( 0n {lo * bit(code_up, 8)} 300n {lo * bit(code_up, 8)} 302n {lo * bit(code_down, 8)}
+ 500n {lo * bit(code_down, 8)} 502n {lo * bit(code_up, 8)} 700n {lo * bit(code_up, 8)} 702n {lo * bit(code_down, 8)} )
vt3 ct3 0 pwl( 0n {lo * bit(code_up, 16)} 300n {lo * bit(code_up, 16)} 302n {lo * bit(code_down, 16)}
+ 500n {lo * bit(code_down, 16)} 502n {lo * bit(code_up, 16)} 700n {lo * bit(code_up, 16)} 702n {lo * bit(code_down, 16)} )
vt4 ct4 0 pwl( 0n {lo * bit(code_up, 32)} 300n {lo * bit(code_up, 32)} 302n {lo * bit(code_down, 32)}
+ 500n {lo * bit(code_down, 32)} 502n {lo * bit(code_up, 32)} 700n {lo * bit(code_up, 32)} 702n {lo * bit(code_down, 32)} )
vck cck 0 pulse( 0 {vdd_lo} 200n 2n 2n 98n 200n )
vsw csw 0 0
vdn cdn 0 0
xbth th cth vdd_lo 0 sg13g2_buf_2
xbt0 t0 ct0 vdd_lo 0 sg13g2_buf_2
xbt1 t1 ct1 vdd_lo 0 sg13g2_buf_2
xbt2 t2 ct2 vdd_lo 0 sg13g2_buf_2
xbt3 t3 ct3 vdd_lo 0 sg13g2_buf_2
xbt4 t4 ct4 vdd_lo 0 sg13g2_buf_2
xbck cmp_clk cck vdd_lo 0 sg13g2_buf_2
xbsw swap csw vdd_lo 0 sg13g2_buf_2
xbdn cal_done cdn vdd_lo 0 sg13g2_buf_2

.csparam vlo={vdd_lo}
.tran 1n 900n
.control
set num_threads=1
save cmp_clk dec out_r out_s
run
let hl = vlo / 2
let diff = v(out_r) - v(out_s)

* INPUTS AT EACH DECISION
meas tran diff_up find diff at=595n
meas tran diff_down find diff at=795n
let diff_up_mv = diff_up * 1e3
let diff_down_mv = diff_down * 1e3

* DECISIONS
* The first decision sets the latch from its start-up state; the next three each turn dec over.
meas tran dec_first find v(dec) at=390n
meas tran t_clk2 when v(cmp_clk)=hl rise=2
meas tran t_clk3 when v(cmp_clk)=hl rise=3
meas tran t_clk4 when v(cmp_clk)=hl rise=4
meas tran t_dec2 when v(dec)=hl fall=1 from=390n
meas tran t_dec3 when v(dec)=hl rise=1 from=590n
meas tran t_dec4 when v(dec)=hl fall=1 from=790n
let dec_first_high = dec_first gt hl
let delay_fall2_ns = (t_dec2 - t_clk2) * 1e9
let delay_rise3_ns = (t_dec3 - t_clk3) * 1e9
let delay_fall4_ns = (t_dec4 - t_clk4) * 1e9
print diff_up_mv diff_down_mv dec_first_high delay_fall2_ns delay_rise3_ns delay_fall4_ns
.endc
.end
