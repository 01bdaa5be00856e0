trim_step: the trim DAC's step in a row at codes 0, 16 and 31, and over -40 to 85 C

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd_lo}
iref vdd iref 5u
vcolb colb_s 0 {vdd-1.45}
rcolb colb_s colb 1k
xload colb iref vrd vbn vbc vbp vdd 0 col_load

* CORE ON ONE LEVEL
* Both holds track one source at the column's reset level. In a row the code is applied before
* the holds sample, so operating points give the step a row sees.
vcol col_s 0 {vdd-1.45}
rcol col_s col 1k
vsh sh_s 0 {vdd}
rsh sh_s sh 500
xcore col sh sh out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd 0 readout_core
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

* STEP AT THE RUN'S TEMPERATURE
* 0 against 1, 15 against 17 and 30 against 31, each code by its own operating point; more sink
* current pulls out_r down
alter @vt0[dc] = 0
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = 0
op
let d = v(out_r) - v(out_s)
set d0_s = $&d

alter @vt0[dc] = $&vlo
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = 0
op
let d = v(out_r) - v(out_s)
set d1_s = $&d

alter @vt0[dc] = $&vlo
alter @vt1[dc] = $&vlo
alter @vt2[dc] = $&vlo
alter @vt3[dc] = $&vlo
alter @vt4[dc] = 0
op
let d = v(out_r) - v(out_s)
set d15_s = $&d

alter @vt0[dc] = $&vlo
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = $&vlo
op
let d = v(out_r) - v(out_s)
set d17_s = $&d

alter @vt0[dc] = 0
alter @vt1[dc] = $&vlo
alter @vt2[dc] = $&vlo
alter @vt3[dc] = $&vlo
alter @vt4[dc] = $&vlo
op
let d = v(out_r) - v(out_s)
set d30_s = $&d

alter @vt0[dc] = $&vlo
alter @vt1[dc] = $&vlo
alter @vt2[dc] = $&vlo
alter @vt3[dc] = $&vlo
alter @vt4[dc] = $&vlo
op
let d = v(out_r) - v(out_s)
set d31_s = $&d
let step_0_mv = ($d0_s - $d1_s) * 1e3
let step_16_mv = ($d15_s - $d17_s) / 2 * 1e3
let step_31_mv = ($d30_s - $d31_s) * 1e3
print step_0_mv step_16_mv step_31_mv
.endc
.end
