* cal: the column's start-up calibration on transistors, with the trim search in d_cosim
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include logic.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column

* ROW LINES
* The calibration sequence of the datasheet with rst_n rising at 300 ns, so En is at 350 + 100 n ns.
* The pixel stays in reset. tx pulses in the first two slots and stays low from E24 (2750 ns).
* Fine phase's sample: shs falls at E25 (2850 ns), shr 50 ns later, shs tracks 2920 to 3450 ns.
* Residual in a row's order: shr tracks again after E40 and falls at 4650 ns, 100 ns after
* cal_done; shs, holding, tracks 20 ns later and falls at 5200 ns. Both track again from 6010 ns
* for the pedestal's tracking level at the final code.
vrst rst_s 0 0
vtx tx_s 0 pwl( 0n {vtx} 650n {vtx} 652n 0 1720n 0 1722n {vtx} 1850n {vtx} 1852n 0 )
vpgh pgh 0 1
vshr shr_s 0 pwl( 0n {vdd} 2900n {vdd} 2901n 0 4400n 0 4401n {vdd} 4650n {vdd} 4651n 0 6010n 0 6011n {vdd} )
vshs shs_s 0 pwl( 0n {vdd} 2850n {vdd} 2851n 0 2920n 0 2921n {vdd} 3450n {vdd} 3451n 0 4670n 0 4671n {vdd} 5200n {vdd} 5201n 0 6010n 0 6011n {vdd} )
.csparam vlo={vdd_lo}
.tran 1n 6.51u

.control
save out_r out_s cal_done rstn_s th t0 t1 t2 t3 t4 c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 f1_0 f1_1 f1_2 f1_3 f1_4
run
let hl = vlo / 2
let d = v(out_r) - v(out_s)

* CALIBRATION TIME
meas tran t_rst when v(rstn_s)=hl rise=1
meas tran t_done when v(cal_done)=hl rise=1
let done_us = (t_done - t_rst) * 1e6

* CODES
* coarse mean at 3.5 us, final trim at 4.6 us; f2 is below the clamp at 63 except when both
* fine runs end at 31
meas tran a0 find v(th) at=3.5u
meas tran a1 find v(t0) at=3.5u
meas tran a2 find v(t1) at=3.5u
meas tran a3 find v(t2) at=3.5u
meas tran a4 find v(t3) at=3.5u
meas tran a5 find v(t4) at=3.5u
let coarse = (a0 gt hl) + 2 * (a1 gt hl) + 4 * (a2 gt hl) + 8 * (a3 gt hl) + 16 * (a4 gt hl) + 32 * (a5 gt hl)
meas tran b0 find v(th) at=4.6u
meas tran b1 find v(t0) at=4.6u
meas tran b2 find v(t1) at=4.6u
meas tran b3 find v(t2) at=4.6u
meas tran b4 find v(t3) at=4.6u
meas tran b5 find v(t4) at=4.6u
let trim = (b0 gt hl) + 2 * (b1 gt hl) + 4 * (b2 gt hl) + 8 * (b3 gt hl) + 16 * (b4 gt hl) + 32 * (b5 gt hl)
meas tran k0 find v(c1_0) at=4.6u
meas tran k1 find v(c1_1) at=4.6u
meas tran k2 find v(c1_2) at=4.6u
meas tran k3 find v(c1_3) at=4.6u
meas tran k4 find v(c1_4) at=4.6u
let c1 = (k0 gt hl) + 2 * (k1 gt hl) + 4 * (k2 gt hl) + 8 * (k3 gt hl) + 16 * (k4 gt hl)
meas tran m0 find v(c2_0) at=4.6u
meas tran m1 find v(c2_1) at=4.6u
meas tran m2 find v(c2_2) at=4.6u
meas tran m3 find v(c2_3) at=4.6u
meas tran m4 find v(c2_4) at=4.6u
let c2 = (m0 gt hl) + 2 * (m1 gt hl) + 4 * (m2 gt hl) + 8 * (m3 gt hl) + 16 * (m4 gt hl)
meas tran n0 find v(f1_0) at=4.6u
meas tran n1 find v(f1_1) at=4.6u
meas tran n2 find v(f1_2) at=4.6u
meas tran n3 find v(f1_3) at=4.6u
meas tran n4 find v(f1_4) at=4.6u
let f1 = (n0 gt hl) + 2 * (n1 gt hl) + 4 * (n2 gt hl) + 8 * (n3 gt hl) + 16 * (n4 gt hl)
let f2 = trim - f1 - 2
let cmp_offset_lsb = (c2 - c1) / 2

* OFFSET BEFORE TRIM
* code 16 with th off, both holds tracking, 10 ns before the first trial
meas tran dpre find d at=740n
let pretrim_mv = dpre * 1e3

* STEP ON HELD SAMPLES
* fine run 1's two trials, one code apart, each 10 ns before cmp_clk rises
meas tran e0 find v(th) at=3640n
meas tran e1 find v(t0) at=3640n
meas tran e2 find v(t1) at=3640n
meas tran e3 find v(t2) at=3640n
meas tran e4 find v(t3) at=3640n
meas tran e5 find v(t4) at=3640n
let trial_a = (e0 gt hl) + 2 * (e1 gt hl) + 4 * (e2 gt hl) + 8 * (e3 gt hl) + 16 * (e4 gt hl) + 32 * (e5 gt hl)
meas tran g0 find v(th) at=3840n
meas tran g1 find v(t0) at=3840n
meas tran g2 find v(t1) at=3840n
meas tran g3 find v(t2) at=3840n
meas tran g4 find v(t3) at=3840n
meas tran g5 find v(t4) at=3840n
let trial_b = (g0 gt hl) + 2 * (g1 gt hl) + 4 * (g2 gt hl) + 8 * (g3 gt hl) + 16 * (g4 gt hl) + 32 * (g5 gt hl)
meas tran da find d at=3640n
meas tran db find d at=3840n
let held_step_mv = abs((db - da) / ((trial_b - trial_a) / 2)) * 1e3

* RESIDUAL IN A ROW'S ORDER
* 50 ns after shs falls; the droop is the change until hr has held 1.35 us, as long as at the
* fine phase's last comparison
meas tran dres find d at=5250n
meas tran dend find d at=6000n
let droop_mv = (dend - dres) * 1e3

* PEDESTAL IN A ROW'S ORDER
* the final code held in a row's order against the same code with both holds tracking, 490 ns
* after they track again, once the code's and the swap's kicks have settled
meas tran dtrack find d at=6500n
let ped_mv = (dres - dtrack) * 1e3
if t_done < 4.65e-6
  let residual_mv = abs(dres) * 1e3
  print residual_mv
else
  echo "cal: cal_done rose after shr fell for the residual; no residual"
end
print done_us pretrim_mv ped_mv c1 c2 f1 f2 trim coarse cmp_offset_lsb held_step_mv droop_mv
.endc
.end
