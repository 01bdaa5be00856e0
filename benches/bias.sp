* bias: start-up of the column's bias lines from a supply ramp, then the trim DAC reference loop's step response
.include ../cells/readout_core.sp
.include ../cells/pixel.sp

* SUPPLIES
* vdd, vdd_lo and iref rise from zero together over 10 us, so the operating point at t = 0 has
* every node at 0 V and nothing is taken from a converged solution.
.param t_ramp=10u
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vlo vdd_lo 0 pwl(0 0 {t_ramp} {vdd_lo})
iref vdd iref pwl(0 0 {t_ramp} 5u)

* BIAS AND ITS LOADS
* The column load with its reference feeds the pixel, the readout core's followers and its DAC,
* as in the column. The comparator's branch is off in readout (cal_done high), so it is left out.
xload col iref vrd vbn vbc vbp vdd 0 col_load
xcore col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd 0 readout_core
xccol col 0 cap_cmim w=36.51u l=36.51u
rshr vdd shr 500
rshs vdd shs 500
xcor out_r 0 cap_cmim w=25.82u l=25.82u
xcos out_s 0 cap_cmim w=25.82u l=25.82u

* TRIM LINES
* Code 16 (t4 high), through the kit's buffers on vdd_lo as the logic drives them
xbt4 t4 vdd_lo vdd_lo 0 sg13g2_buf_2
xbt3 t3 0 vdd_lo 0 sg13g2_buf_2
xbt2 t2 0 vdd_lo 0 sg13g2_buf_2
xbt1 t1 0 vdd_lo 0 sg13g2_buf_2
xbt0 t0 0 vdd_lo 0 sg13g2_buf_2
xbth th 0 vdd_lo 0 sg13g2_buf_2

* PIXEL
* Held in reset with its row selected and tx low, as through calibration.
xpix pg col tx rst_b rs vrd vdd 0 pixel
vrst rst_b 0 0
rtx 0 tx 1k
xctx tx 0 cap_cmim w=18.26u l=18.26u
rrs vdd rs 1k
xcrs rs 0 cap_cmim w=18.26u l=18.26u

* LOOP STEP
* 20 nA into the reference's dominant node (a fifth of its 0.1 uA) at 30 us. The node names are
* the extracted core's (xdac_gd, xdac_gr); a run on the schematic core has no such nets.
idist 0 xcore.xdac_gd pwl(0 0 30u 0 30.01u 20n)

.tran 5n 40u
.control
set num_threads=1
run

* START-UP
* Each line's final level is its value just before the loop step. The start-up time is the last
* moment that any line is more than 1 % (or 5 mV, the larger) from it.
meas tran fvbn find v(vbn) at=29.9u
meas tran fvbp find v(vbp) at=29.9u
meas tran fvbc find v(vbc) at=29.9u
meas tran fvrd find v(vrd) at=29.9u
meas tran fnu find v(xcore.xdac_nu) at=29.9u
meas tran fgd find v(xcore.xdac_gd) at=29.9u
let tol_vbn = max(0.01 * abs(fvbn), 5m)
let tol_vbp = max(0.01 * abs(fvbp), 5m)
let tol_vbc = max(0.01 * abs(fvbc), 5m)
let tol_vrd = max(0.01 * abs(fvrd), 5m)
let tol_nu = max(0.01 * abs(fnu), 5m)
let tol_gd = max(0.01 * abs(fgd), 5m)
let out = (abs(v(vbn) - fvbn) gt tol_vbn) + (abs(v(vbp) - fvbp) gt tol_vbp)
+ + (abs(v(vbc) - fvbc) gt tol_vbc) + (abs(v(vrd) - fvrd) gt tol_vrd)
+ + (abs(v(xcore.xdac_nu) - fnu) gt tol_nu) + (abs(v(xcore.xdac_gd) - fgd) gt tol_gd)
let outside = out gt 0.5
meas tran t_settled when outside=0.5 fall=last
let startup_us = t_settled * 1e6

* LOOP STEP RESPONSE
* gr rises by the step over the first transistor's gm and must settle without ringing: the
* overshoot past its final rise, in percent of that rise.
meas tran gr0 find v(xcore.xdac_gr) at=29.99u
meas tran gr1 find v(xcore.xdac_gr) at=39.9u
meas tran grmax max v(xcore.xdac_gr) from=30u to=39.9u
let dac_loop_rise_mv = (gr1 - gr0) * 1e3
let dac_loop_overshoot_pct = (grmax - gr1) / (gr1 - gr0) * 100
let gr90 = gr0 + 0.9 * (gr1 - gr0)
meas tran t_loop when v(xcore.xdac_gr)=$&gr90 rise=1 from=30u
let dac_loop_rise_ns = (t_loop - 30u) * 1e9

* A gd outside the reference's working range means the node was not found or the loop is off.
if fgd > 0.2 & fgd < 2.5 & dac_loop_rise_mv > 0
  print startup_us dac_loop_rise_mv dac_loop_overshoot_pct dac_loop_rise_ns
else
  echo "bias: the DAC reference's gd is at $&fgd V, outside its working range; no figures"
end
print fvbn fvbp fvbc fvrd fnu fgd
.endc
.end
