* cal: the column's start-up calibration on transistors, with the trim search in d_cosim.
* The row lines hold the calibration state of benches/gen_rows.tcl (pixel in reset, rs high, both
* sample-and-holds tracking, tx pulsed in each 1.2 us slot) for three slots,
* with no rows after them. rst_n rises at 300 ns (benches/logic.inc); cal_done rises about 2.65 us
* later. Then:
*   3.400 us  shr and shs open together (1 ns edges, 500 ohm): both hold one reset level of col
*   3.450 us  residual_mv = |out_r - out_s| at the final trim; trim and c1 are read
*   3.500 us  rst_n falls: the logic returns to trim = 32 (code 16, th off), the held samples stay
*   3.750 us  pretrim_mv = out_r - out_s at code 16 on the same held samples (signed)
*   3.800 us  rst_n rises again: a second search runs on the held samples, which fixes its trial
*             codes; step_mv = change of out_r - out_s between the first trial (code 16.5) and
*             the second (8.5 or 24.5), over the codes' difference, read just before cmp_clk rises
* The second rst_n pulse is the logic.inc source's own waveform, set with alter before the run.
* Prints: residual_mv done_us pretrim_mv c1 c2 trim cmp_offset_lsb step_mv, where
* c2 = trim - c1 - 2 (run 2's result) and cmp_offset_lsb = (c2 - c1) / 2.
* The mismatch sample (residual_offset, samples = 20) comes from the run's seed: the deck asks for
* no statistical models of its own.
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include logic.inc
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
* Row lines: the calibration state of gen_rows.tcl for three slots (rst_b low throughout, tx high
* 520-650 ns of each slot and from the start in the first, no charge on pg, which stays held),
* then the pixel stays in reset with tx low. shr and shs track from the start and open at 3.4 us.
vrst rst_s 0 0
vtx tx_s 0 pwl( 0n {vtx} 650n {vtx} 652n 0 1720n 0 1722n {vtx} 1850n {vtx} 1852n 0 2920n 0 2922n {vtx} 3050n {vtx} 3052n 0 )
vpgh pgh 0 1
vshr shr_s 0 pwl( 0n {vdd} 3400n {vdd} 3401n 0 )
vshs shs_s 0 pwl( 0n {vdd} 3400n {vdd} 3401n 0 )
.csparam vlo={vdd_lo}
.tran 1n 4.56u
.control
save out_r out_s cal_done rstn_s th t0 t1 t2 t3 t4 c1_0 c1_1 c1_2 c1_3 c1_4 cmp_clk xcol.xcore.hr xcol.xcore.hs
* rst_n: rises at 300 ns (as logic.inc), falls at 3.5 us, rises again at 3.8 us
alter @vrstn[pwl] = [ 0 0 300n 0 302n $&vlo 3500n $&vlo 3502n 0 3800n 0 3802n $&vlo ]
run
let hl = vlo / 2
let d = v(out_r) - v(out_s)
* calibration time: rst_n rising to cal_done rising
meas tran t_rst when v(rstn_s)=hl rise=1
meas tran t_done when v(cal_done)=hl rise=1
let done_us = (t_done - t_rst) * 1e6
* the final trim and run 1's result, after cal_done and before rst_n falls again
meas tran b0 find v(th) at=3.45u
meas tran b1 find v(t0) at=3.45u
meas tran b2 find v(t1) at=3.45u
meas tran b3 find v(t2) at=3.45u
meas tran b4 find v(t3) at=3.45u
meas tran b5 find v(t4) at=3.45u
let trim = (b0 gt hl) + 2 * (b1 gt hl) + 4 * (b2 gt hl) + 8 * (b3 gt hl) + 16 * (b4 gt hl) + 32 * (b5 gt hl)
meas tran k0 find v(c1_0) at=3.45u
meas tran k1 find v(c1_1) at=3.45u
meas tran k2 find v(c1_2) at=3.45u
meas tran k3 find v(c1_3) at=3.45u
meas tran k4 find v(c1_4) at=3.45u
let c1 = (k0 gt hl) + 2 * (k1 gt hl) + 4 * (k2 gt hl) + 8 * (k3 gt hl) + 16 * (k4 gt hl)
let c2 = trim - c1 - 2
let cmp_offset_lsb = (c2 - c1) / 2
* the residual: both held samples at the final trim
meas tran dres find d at=3.45u
let residual_mv = abs(dres) * 1e3
* code 16 on the same held samples
meas tran dpre find d at=3.75u
let pretrim_mv = dpre * 1e3
* the step: the second search's first two trials, each read 10 ns before cmp_clk rises (the trial
* has settled 90 ns); the codes are read from the trim lines at the same instants
meas tran e0 find v(th) at=4.34u
meas tran e1 find v(t0) at=4.34u
meas tran e2 find v(t1) at=4.34u
meas tran e3 find v(t2) at=4.34u
meas tran e4 find v(t3) at=4.34u
meas tran e5 find v(t4) at=4.34u
let trim_a = (e0 gt hl) + 2 * (e1 gt hl) + 4 * (e2 gt hl) + 8 * (e3 gt hl) + 16 * (e4 gt hl) + 32 * (e5 gt hl)
meas tran f0 find v(th) at=4.54u
meas tran f1 find v(t0) at=4.54u
meas tran f2 find v(t1) at=4.54u
meas tran f3 find v(t2) at=4.54u
meas tran f4 find v(t3) at=4.54u
meas tran f5 find v(t4) at=4.54u
let trim_b = (f0 gt hl) + 2 * (f1 gt hl) + 4 * (f2 gt hl) + 8 * (f3 gt hl) + 16 * (f4 gt hl) + 32 * (f5 gt hl)
meas tran da find d at=4.34u
meas tran db find d at=4.54u
* one code (LSB) is two half units of trim; more sink current pulls out_r down
let step_mv = abs((db - da) / ((trim_b - trim_a) / 2)) * 1e3
* the held samples must be taken after cal_done: otherwise the residual is not printed (and fails)
if t_done < 3.4e-6
  print residual_mv
else
  echo "cal: cal_done rose after the samples were taken; no residual"
end
print done_us pretrim_mv c1 c2 trim cmp_offset_lsb step_mv
.endc
.end
