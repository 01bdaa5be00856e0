trim_step: the trim DAC's step at the followers' outputs, at -40, 27 and 85 C

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd_lo}
iref vdd iref 5u
vcolb colb_s 0 {vdd-1.45}
rcolb colb_s colb 1k
xload colb iref vrd vbn vbc vbp vdd 0 col_load

* HELD SAMPLES
* Both sample-and-holds track one source at the column's reset level, as in calibration.
vcol col_s 0 {vdd-1.45}
rcol col_s col 1k
vsh sh_s 0 {vdd}
rsh sh_s sh 500
xshr col hr sh vdd 0 sample_hold
xshs col hs sh vdd 0 sample_hold

* FOLLOWERS, DAC AND NEXT STAGE
xfr hr out_r vbp vdd 0 col_follower
xfs hs out_s vbp vdd 0 col_follower
xdac out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd 0 trim_dac
xcor out_r 0 cap_cmim w=25.82u l=25.82u
xcos out_s 0 cap_cmim w=25.82u l=25.82u

* CODE LINES
vth cth 0 0
vt0 ct0 0 0
vt1 ct1 0 0
vt2 ct2 0 0
vt3 ct3 0 0
vt4 ct4 0 0
xbth th cth vdd_lo 0 sg13g2_buf_2
xbt0 t0 ct0 vdd_lo 0 sg13g2_buf_2
xbt1 t1 ct1 vdd_lo 0 sg13g2_buf_2
xbt2 t2 ct2 vdd_lo 0 sg13g2_buf_2
xbt3 t3 ct3 vdd_lo 0 sg13g2_buf_2
xbt4 t4 ct4 vdd_lo 0 sg13g2_buf_2

.csparam vlo={vdd_lo}
.control
set num_threads=1
* The step is half the change of out_r - out_s from code 15 to code 17, by operating points.
foreach tc -40 27 85
  option temp=$tc
  alter @vt0[dc] = $&vlo
  alter @vt4[dc] = $&vlo
  op
  let d17 = v(out_r) - v(out_s)
  set d17_s = $&d17
  alter @vt4[dc] = 0
  alter @vt1[dc] = $&vlo
  alter @vt2[dc] = $&vlo
  alter @vt3[dc] = $&vlo
  op
  let d15 = v(out_r) - v(out_s)
  let s = ($d17_s - d15) / 2 * 1e3
  set step{$tc}_s = $&s
  alter @vt0[dc] = 0
  alter @vt1[dc] = 0
  alter @vt2[dc] = 0
  alter @vt3[dc] = 0
  destroy all
end
let step_cold_mv = abs($step-40_s)
let step_27_mv = abs($step27_s)
let step_hot_mv = abs($step85_s)
let step_drift_pct = (step_hot_mv - step_cold_mv) / step_27_mv * 100
print step_cold_mv step_27_mv step_hot_mv step_drift_pct
.endc
.end
