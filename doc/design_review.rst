Design review
=============

Every finding of the reviews of Alertcolumn, with its failing case, its severity, the fix (or the
reason for none), the test or run that covers it, and its state now. DR-1 to DR-11 came from the
review of the plan, S-1 to S-3 from the second review of the plan, R-1 to R-7 from the review of
the first cut, R-8 to R-14 from the review of the revised plan, P-1 to P-4 from the project's own
runs on the drawn core, the model and the column, R-15 to R-29 from the review of the signed-off
column, V-1 to V-5 from the review of the second-release plan, and D-1 to D-7 from drawing the pixel
and the comparator. The states of DR-1 to P-4 quote the sign-off run of commit f07c253, those of
R-15 to V-2 the sign-off run of 8566930 (build/final, readout core extracted, the other blocks
schematic with wire estimates), and those of V-3 to D-7 the sign-off runs on c0affe7 (readout core,
pixel sense cells and comparator extracted), unless they name another bench or record. A finding that belongs to a later part (the core as a strip, the power
cut, the drawn pixel and comparator, the larger-fd variant) is open with that reason.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State now
   * - DR-1
     - Row select in triode at the reset level compresses the fd to col gain (0.6 to 0.77), so the
       conversion gain and the 10k/5k ratio drift.
     - serious
     - fd resets to the rail vrd below vdd; row select W/L over 4 times the follower's.
     - cg bench (gain_fd_col_rst, gain_fd_col_300); column bench ratio.
     - closed: gain_fd_col 0.83 at the reset level and 300 mV below it (cg bench, tt); 10k/5k ratio 1.9966 to 1.9979 at five corners.
   * - DR-2
     - The comparator's offset can exceed the trim range when its pair runs at 2 V overdrive.
     - serious
     - Current-limited tail, pair of 48 um\ :sup:`2` each.
     - cal bench prints both codes and cmp_offset_lsb, 20 samples at five corners.
     - closed: no run saturated over 100 samples (cal bench).
   * - DR-3
     - The photogate node has no defined empty level, so the first dark read and the lag depend
       on history.
     - serious
     - Replaced by R-1 and R-8: the bench photogate is its charge alone, tx pulsed at the row
       cadence in calibration, a discarded row.
     - column bench (lag, pg_margin_mv).
     - closed by R-1 and R-8: lag and pg_margin_mv within bounds at five corners.
   * - DR-4
     - The settling figure read the held sample, not settling.
     - serious
     - shs keeps tracking in the settle bench; err is hs at 400 ns against hs at 2 us after tx
       closes.
     - settle bench; a copy at half the load current fails it (design notes).
     - closed: the figure catches the slow column; 0.12 to 0.42 mV at five corners with pg held between transfers (P-4).
   * - DR-5
     - The reset pmos leaks at 85 C and the reset lift puts fd above vdd.
     - serious
     - Reset to vrd below vdd, reset pmos at L 1 um.
     - settle bench prints fd_drift_mv_per_us and fd's reset level.
     - closed: fd 150 to 222 mV below vdd after the lift, drift 0.007 to 0.022 mV/us (settle bench).
   * - DR-6
     - The trim step moves with temperature and the averaged codes round badly (up to 1.57 mV).
     - serious
     - Half cell th, trials with th on, final trim min(63, c1 + c2 + 2) half units.
     - tests/test_trim_sar.sh; cal bench step_mv and residual at five corners.
     - closed: residual at most 1.17 mV over 100 samples (cross_cold), see P-1.
   * - DR-7
     - The level shifter cannot flip at sf, 3.6 V, vdd_lo 1.08 V, -40 C.
     - serious
     - A CI corner cross_cold; long weak pmos in the shifter.
     - every row at cross_cold; crossings record.
     - closed: every row runs at cross_cold, calibration included.
   * - DR-8
     - Thick-oxide gates see 3.6 V, over the kit's stated 3.3 V.
     - reliability
     - None in the circuit: the specification runs to 3.6 V. Full-supply gates at the rated
       lengths; the datasheet states the item.
     - column bench max_vgs_v.
     - open, stated: max_vgs_v 3.61 V at fast_hot and cross_cold.
   * - DR-9
     - The followers' current source loses its headroom at the fs crossing (3.6 V, 85 C).
     - serious
     - vrd below vdd by the reset lift plus about 0.15 V (R-12); follower source at long L.
     - make crossings at fs; settle bench psf_room_mv at five corners.
     - closed: at the fs crossings fd resets 148 to 203 mV below vdd, and the followers' source units keep 627 and 755 mV beyond their saturation voltage at the reset level (settle bench, psf_room_mv; 524 to 813 mV over every crossing, doc/crossings.md).
   * - DR-10
     - Transfer-gate injection stays in every dark read, which the trim cannot see.
     - moderate
     - column.ok bounds the dark CDS by 3 mV (1.5 mV residual plus 1.5 mV injection).
     - column bench injection_mv (dark CDS with and without the tx pulse).
     - closed: injection_mv 1.31 to 1.75 mV, dark CDS 1.47 to 1.94 mV at five corners, within the 3 mV bound with the residual's 1.17 mV; the injection is over its 1.5 mV share at tt (1.54 mV) and fast_hot (1.75 mV) (the released bench photogate's creep, design notes "Lag").
   * - DR-11
     - Bias-line noise reaches the column load unfiltered (about 2 e-).
     - minor
     - Filters on vbn, vbc and vbp.
     - noise bench bias_e.
     - open: bias_e 2.5 to 4.7 e- (noise bench), with vbn's and vbc's filters at 0.5 Mohm and 1 pF; the read noise limit holds.
   * - S-1
     - Charge left on pg depends on earlier rows.
     - serious
     - First answered with a 10,000 e- bias charge in every row; withdrawn by R-1.
     - column bench lag.
     - closed by R-1: no bias charge.
   * - S-2
     - The half cell shifted each search the wrong way.
     - serious
     - Final trim min(63, c1 + c2 + 2) half units.
     - tests/test_trim_sar.sh (every in-range case within 0.5 unit).
     - closed: 285 offset pairs pass.
   * - S-3
     - With tx driven to vdd, a 500 mV signal cannot fully leave pg at the fast corners.
     - serious
     - tx high level vdd - 0.6 V.
     - column bench pg_margin_mv (at least 100 mV at five corners).
     - closed: pg_margin_mv 873 to 1047 mV at five corners.
   * - R-1
     - A 10,000 e- bias charge carries 28 to 100 e- rms of its own noise, so the read-noise figure
       cannot hold on a chip.
     - critical
     - The bench photogate keeps nothing; no bias charge anywhere; C_fd chosen again.
     - rows files with the signal charge alone; column bench at five corners.
     - closed: no bench carries a bias charge; column.ok = 1 at five corners; between transfers the benches hold pg at its empty level (P-4).
   * - R-2
     - The comparator's offset differs between the swap states by about 1 mV (kick through the
       followers), so the residual missed at slow_hot (1.58 mV).
     - serious
     - A preamplifier leads the StrongARM, the swap sits ahead of it, and the comparator has its own bias branch, off after cal_done.
     - comparator bench (offset in each swap state, kick); cal bench residual at five corners.
     - closed: swap difference 0.010 to 0.018 mV at five corners; residual at most 1.17 mV over 100 samples (P-1).
   * - R-3
     - The trim step rises 0.28 %/K while the code is held from start-up.
     - serious
     - Unit current from a weakly inverted Vgs over rppd, so the step follows the followers' gm.
     - make drift (calibrate at 27 C, read at -40 C and 85 C), recorded in doc/drift.md.
     - closed: step 1.08 to 1.19 mV over -40 to 85 C at every process (trim_step bench); held code within 0.33 mV (make drift).
   * - R-4
     - The noise estimate loaded col with both hold capacitors.
     - minor
     - Each sample's noise with the one hold it sees.
     - noise bench.
     - closed: one hold on col at each sampling instant.
   * - R-5
     - The column load's units left saturation at slow_cold.
     - minor
     - Load re-centred in the swing freed by R-1.
     - settle bench load margin.
     - closed: the load units keep 131 to 224 mV beyond Vdsat (settle bench).
   * - R-6
     - Thick-oxide gates reach 3.61 V.
     - reliability
     - None in the circuit (as DR-8); stated in the datasheet.
     - column bench max_vgs_v.
     - open, stated: 3.61 V.
   * - R-7
     - Documents outside doc/, review table without severities, files opening with summaries.
     - minor
     - Documents in doc/ alone; this table; files restyled.
     - reading.
     - closed.
   * - R-8
     - A MOS-capacitor photogate keeps diffusion on pg, so the lag returns (ratio 2.04, lag
       1.3 mV).
     - critical
     - No diffusion and no capacitor on pg; the transfer gate's pg-side junction given near zero.
     - column bench ratio and lag at five corners.
     - closed: lag 0.05 to 0.09 mV and ratio 1.9966 to 1.9979 (column bench at five corners); the settling drift that the free pg node left is closed by P-4.
   * - R-9
     - A smaller fd slows settling past 0.5 mV at slow_hot (the gate's share of fd rises).
     - serious
     - Keep the gate's share near 0.38; the base pixel's follower at 1/0.6 um for more gm.
     - settle bench: 500 mV step at each corner, after two dark rows, charge early and late (own rows).
     - closed: 0.10 to 0.24 mV at five corners (sign-off run on d53d4b3); 0.70 mV at slow_hot with the 1/0.8 um follower.
   * - R-10
     - The comparator's kick does not cancel while it sits on the followers (9.4 fC a side).
     - serious
     - Preamplifier ahead of the latch, each tail on its own line, 100 fF on the preamplifier outputs.
     - comparator bench at codes 2, 16 and 30.
     - closed: kick 0.28 to 0.37 mV (about 0.3 fC) at five corners.
   * - R-11
     - C_T near 3 fF cannot be built from a kit MIM with the first-cut follower.
     - moderate
     - Target the budget's best buildable point, 34 to 40 uV/e-.
     - cg and noise benches.
     - closed: 31.9 to 37.0 uV/e- with the kit's least MIM (cg bench).
   * - R-12
     - vrd's margin shrinks hot (rhigh at -2300 ppm/K) while the reset lift grows.
     - moderate
     - The margin is a (vdd - Vgs) current in rppd mirrored into rppd, so it follows the supply
       as the lift does and the sheet-resistance corners cancel.
     - settle bench reset level; crossings at fs.
     - closed: vrd margin 320 to 428 mV, fd 150 to 222 mV below vdd (settle bench).
   * - R-13
     - The noise bench's operating point fell back to a transient one; the linearity bench
       stopped early at two corners.
     - minor
     - Both converge at every corner.
     - noise and linearity benches at five corners.
     - closed: both run at every corner.
   * - R-14
     - The budget's alpha_M was not equation (10) of the charge-driven follower model (1.739
       against 1.478 at C_g/C_fd = 1, A = 0.85).
     - moderate
     - alpha_M as equation (10); the budget's terms follow equations (3) to (8).
     - tests/test_noise_budget.tcl (nine cases worked from equation (10), a total worked from
       equations (3) to (8)).
     - closed: the tests pass (1.478261 at that case).
   * - P-1
     - With the core extracted, the two holds' pedestals differ (switch-line coupling, switch
       mismatch), and the search, run while both holds track, never sees it: residual up to
       1.49 mV at fast_hot (sample 3) against 0.48 mV on the schematic core.
     - moderate
     - Calibrate on held samples (both holds open before the first decision). Tried in the whole
       column: the cal bench at fast_hot read at most 0.73 mV over 20 samples, but the column
       bench then missed its ratio at slow_hot (P-2), so it was not kept. The fine phase of R-16
       takes its place.
     - cal bench on the extracted core, 20 samples at five corners.
     - closed by R-16: the fine phase on held samples is in the tree, and the residual read in a
       row's order is at most 0.60 mV over 100 samples at five corners.
   * - P-2
     - The 10k/5k ratio at slow_hot is 2.040 with the dark level taken out, so the function row
       there holds only through the dark offset (+0.12 mV gives 2.0396, -0.44 mV with held-sample
       calibration gives 2.0432). The gain is lowest within about 100 mV of the reset level.
     - serious
     - About 66 e- stayed on the bench photogate's node after each lit transfer and came out
       with the next (linearity probe at slow_hot). The benches now hold pg at its empty level
       between transfers (P-4). A row select of 32/0.6 um had taken the ratio with held-sample
       calibration to 2.0411 only (design notes, "Residual offset with the drawn core").
     - column bench at five corners; linearity bench.
     - closed: ratio 1.9966 to 1.9979, nonlinearity 0.06 to 0.12 % at five corners.
   * - P-3
     - The plan budgets the DAC's carry from code 15 to 16 within 0.2 step. The model bench
       measures it only without mismatch (-0.004 to -0.010 mV at five corners), and an estimate
       from the kit's mismatch parameters and one unit's operating point gives a sigma of about
       0.18 step, 0.55 step at 3 sigma.
     - moderate
     - None yet: no bench measures the carry's spread. The residual row's 100 transistor samples
       include the DAC's mismatch, and the logic bench runs lanes with carries of +/-0.55 step.
     - cal bench, 20 samples at five corners; make logic-residual (20,000 calibrations on the
       model with the carry drawn at 0.18 step: at most 1.06 mV); logic bench.
     - open: the residual holds, the carry's own spread is not measured.
   * - P-4
     - The signal sample moved 1.9 to 3.5 mV between 400 ns and 2 us after tx closed: the bench
       photogate's node, with only the transfer gate's overlap, followed tx below ground and
       drained into fd. With pg held, col's own tail at slow_hot read 0.51 mV: vbn and vbc came
       back from the signal step's kick through their 1 Mohm filters.
     - serious
     - The benches hold pg at its empty level (a copy of the transfer gate passing 0.1 nA) except
       while a pulsed tx is fully high, as a photogate's gate holds its well; vbn's and vbc's
       filters at 0.5 Mohm and 1 pF, the same corner with half the kick. Six earlier attempts on
       the bench photogate are in the design notes.
     - settle bench at five corners; make crossings; column bench (ratio, lag).
     - closed: 0.12 to 0.42 mV at five corners, 0.12 to 0.40 mV at the crossings.
   * - R-15
     - In the extracted core hr couples 0.225 fF net to the other side's switch lines against
       0.064 fF for hs, so with both holds opening together hr takes about 0.7 mV more pedestal,
       and the core bench read 0.857 mV at tt.
     - major
     - The core bench and the cal bench open the holds in a row's order (shs holds, shr opens,
       shs tracks 20 ns later and opens 550 ns after shr), so the cross term cancels on hr. The
       mirrored redraw of the core belongs to the core at one column pitch, a later part.
     - readout_core.toml core_offset row; cal bench residual_offset_row.
     - fixed for the order: core_offset 0.23 to 0.36 mV at the five corners (limit +/-0.5 mV,
       build/core_rcol on 4169ab3).
       Open for the redraw with matched halves (later part: the core as a strip).
   * - R-16
     - The search ran on tracking holds and the residual was read after both holds opened
       together, an order that no row uses. 60 samples at cross_cold read up to 1.38 mV.
     - major
     - Residual read in a row's order after cal_done, and a fine phase of the search on held
       samples taken in a row's order, which takes out the holds' pedestal difference
       (42 clocks, cal_done at 4.25 us).
     - cal bench, residual_offset_row (0.75 mV, project's row) and residual_offset (1.5 mV),
       20 samples at five corners; make residual-long (60 samples, cross_cold).
     - closed: at most 0.60 mV over 100 samples at five corners (slow_hot, sample 14); 60 samples at
       cross_cold read at most 0.69 mV (doc/residual_long.md).
   * - R-17
     - The core's own row bounded its offset at code 16 by 15 mV, so layouts reading 8.67 and
       3.89 mV would both pass, and 0.70 mV of its 0.86 mV came from the bench's clock order.
     - major
     - core_offset.sp opens the holds in a row's order; core_offset bounded at +/-0.5 mV and a
       second row core_gain (0.995 to 1.005) over a 500 mV step of col.
     - readout_core.toml core_offset and core_gain rows; the swapped_source_unit fault (LVS).
     - closed: 0.23 to 0.36 mV and gain 0.9983 to 1.0001 at the five corners (build/core_rcol on
       4169ab3).
   * - R-18
     - The two core followers sit side by side with no end dummies, so both edge units belong
       to out_r.
     - minor
     - A cross quad with dummies at both ends, drawn with the core at one column pitch.
     - none yet.
     - open: later part (the core as a strip).
   * - R-19
     - layout/readout_core.tcl holds a .mag parser, a row placer and a channel router, and
       comments that tell the design's history.
     - minor
     - The redraw places and wires this core alone, and the history goes to the design notes.
     - none yet.
     - open: later part (the core as a strip); listed in signoff/pending as layout_script.
   * - R-20
     - The bench photogate's hold refills pg in every row, about 38 e- after a dark row and 16
       to 17 e- after a lit row, so most of the dark level called the transfer gate's injection
       was the hold's refill, and lag is zero by construction.
     - major
     - The column bench prints the hold's charge per row and splits the dark level into the
       refill and the transfer gate's own injection (a notx row against a pulsed dark row). Two
       project rows bound the charge. The datasheet states what the bench photogate leaves out.
     - column bench, pg_hold_charge (50 e-) and pg_hold_signal (+/-25 e-) rows;
       tests/test_column_ok.tcl with the hold_refill_sign patch.
     - open: pg_hold_charge met (37.7 e- at most); pg_hold_signal misses at fast_hot with 25.8 e- against 25 e- and stands in signoff/pending. The refill is 0.94 to 1.28 mV and the transfer gate's own injection 0.21 to 0.31 mV of the dark level.
   * - R-21
     - Thick-oxide devices run over their model cards' 3.0 V terminal limits and the 1.6 V
       junction limits, and max_vgs_v could not see gate-drain or drain-source stress.
     - major
     - The device-voltage bench prints every MOSFET's largest terminal differences over a
       calibration and a row read at five corners, against the cards' limits and the header's
       3.3 V (doc/device_voltages.md). The stress itself is not yet reduced.
     - make device-voltages (outside CI); tests/test_device_voltages.tcl.
     - open: table in doc/device_voltages.md. 136 of 352 MOSFETs are over a card limit at some corner, 64 over 3.0 V on a terminal difference and 45 over the header's 3.3 V drain to source (fast_hot). Reducing it is left for the drawn comparator and stands in signoff/pending.
   * - R-22
     - The schematic blocks carried no estimated wire loads. About 0.4 fF on fd alone lowers the
       gain by about 10 %.
     - major
     - Plain capacitors on the pixel's fd, sf and col, col_load's bias lines, the comparator's
       inputs and internal nodes, the level shifters' outputs and the wires between blocks, each
       with the floorplan length that it assumes (design notes, "Wire load estimates").
     - every bench of the column; the sign-off run.
     - closed: gain 29.1 to 33.3 uV/e-, read noise 6.29 to 8.52 e- (7.49 e- at tt, over the 7 e-
       stretch), settling 0.10 to 0.33 mV.
   * - R-23
     - ETA_TX was taken on the same 2,000 e- transfer that the cg row compared, so the model's
       gain matched there by construction and drifted -1.1 to -1.9 % along the transfer curve.
     - major
     - ETA_TX taken at another signal, and the model compared on the slope over the 500 mV
       range.
     - model bench, model_gain row; tests/test_model.tcl.
     - closed: the slope over the range differs by 0.76 to 1.73 % (limit 5 %); tests/test_model.tcl passes, and line_cap_slip still fails model_gain.
   * - R-24
     - The model had no hold pedestal, so its calibration nulled what the transistors cannot, and
       its residual record read 0.19 mV median against 0.68 mV on transistors.
     - major
     - Tracking offset and hold pedestals as separate parameters from the core deck at the run's
       corner, T_DEC_NS and col's source resistance from the corner's own blocks, and the model's
       records made again with the fine phase.
     - model bench; make logic-records; the model on the residual-long run's samples.
     - closed: dark row 1.63 mV on the model against 1.59 mV on transistors at tt; median residual 0.224 mV on the model against 0.233 mV on transistors over the 60 cross_cold samples (doc/residual_long.md).
   * - R-25
     - The noise budget's tests passed with flicker scaled by alpha, the flicker corner doubled
       and beta1 inverted, because the hand-worked sum set kf to zero and beta1 to one.
     - major
     - A hand-worked flicker case and a case with beta1 of 2.5, each judged again on copies with
       the three slips.
     - tests/test_noise_budget.tcl.
     - closed: both hand-worked cases pass, and each of the three slips, applied to a copy, fails them.
   * - R-26
     - The logic bench's expected trim copied the RTL's averaging rule, its residual check allowed
       a full step and it skipped saturated cases.
     - minor
     - The expected trim is the best of all 64 trims read on the lane's own transfer in a row's
       order. The residual is bounded at half a step plus the carry, the half cell's error and the
       held share K/(1 + K). A run at a range end is judged on what that end leaves.
     - logic bench (2,096 cases), tests/test_logic_bench.sh, the trim_clamp_wrap fault.
     - closed: 2,096 cases with no failure; the clamp slip fails 74 of them.
   * - R-27
     - The flow's violation count took the DRC and antenna lines, not the slew, capacitance and
       fanout violators of its timing sessions.
     - minor
     - flow/run.sh counts those violators too.
     - flow row; tests/test_flow_figures.sh (a clean and a violating timing log).
     - closed: no violation; setup slack 66.20 ns (slow) and 68.29 ns (fast).
   * - R-28
     - The read-noise figure took the 5 uA reference as noiseless, while its shot noise is
       1.27 pA/rtHz.
     - minor
     - The noise bench prints the column's sensitivity to it (iref_e_per_pa), and the datasheet
       gives the reference noise that the figure assumes and what the shot noise would add.
     - noise bench at five corners.
     - closed: 0.63 to 1.64 e- per pA/rtHz; shot noise would take the tt figure from 7.49 to
       7.60 e- and the worst corner (fast_hot) from 8.48 to 8.73 e-.
   * - R-29
     - Power is mostly bias that a column array would share (353 uW at tt).
     - moderate
     - Bias branches scaled to about a quarter and the followers to about 16 uA each.
     - none yet.
     - open: later part (the power cut).
   * - V-1
     - A search on held samples sees a step about 10 % larger than a row applies and leaves
       about k/(1 + k) of the offset.
     - major
     - The coarse search tracks, and the fine phase on held samples refines only the last two bits.
       The cal bench prints the step seen on held samples (held_step_mv) beside the step in a row
       (trim_step bench).
     - cal bench; trim_step bench; logic bench lanes with K_HOLD up to 0.12.
     - closed: held step 0.85 to 1.60 mV over the 100 samples, row step 1.04 to 1.30 mV at codes 0, 16
       and 31 (trim_step, tt); residual as R-16.
   * - V-2
     - Followers at 16 uA would move the trim step to 1.3 to 1.6 mV, or shrink the range.
     - major
     - The unit set as a current (about 0.18 uA), with the step at codes 0, 16 and 31 at every
       corner.
     - trim_step bench (codes 0, 16 and 31).
     - open: later part (the power cut).
   * - V-3
     - A drawn transfer gate puts a pg-side junction back, which the bench's hold refills every
       row.
     - major
     - The transfer gate stays a schematic cell of its own (pixel_tg) with no junction on pg, beside
       the drawn sense cell; the kit cannot draw the abutting photogate (design notes, "Drawn pixel").
     - column bench (pg_hold_charge, lag); pixel configuration.
     - closed: hold charge 31.4 to 37.6 e- a row, lag within 1 mV at five corners (sign-off run on
       c0affe7, pixel extracted).
   * - V-4
     - The larger-fd variant had no model row and no margin on the read-noise row.
     - minor
     - The large-fd pixel's MIM (1.28 um) sized on its extracted layout for 20,688 e- at tt, and the
       model's gain run in its configuration (signoff/alertcolumn_large_fd.toml).
     - full_well, full_well_corners, read_noise and model_gain rows of that configuration.
     - closed: full well 19,518 to 22,345 e-, read noise 8.0 to 10.8 e-, model error at most 1.5 %
       at five corners (large-fd sign-off run on c0affe7; the model bench build/model_fix_lfd).
   * - V-5
     - Square hold units do not fit the strip, and a comparator row on the two states'
       difference cannot see a slip behind the swap.
     - minor
     - Units of about 9 by 18.5 um in four columns; the comparator's row is its worst offset in
       either state.
     - comparator configuration (comparator_offset, and the clock-track fault it catches).
     - comparator row closed: 0.12 to 0.75 mV against 1.0 mV at five corners, extracted
       (signoff/comparator.toml, SIGNOFF PASS); hold units open: later part (the strip).
   * - D-1
     - Drawn with the kit's least MIM, fd carried about 2 fF of wire, plate fringe and contact heads
       against the 0.4 fF estimate: C_T 5.50 fF, 24.3 uV/e-, 9.43 e- at tt, and a full well next to
       the large-fd pixel's.
     - major
     - Six layout attempts reached 5.04 fF; the base's fd capacitor is now an hv nmos gate in
       inversion (0.5 by 0.5 um) instead of a MIM (design notes, "fd's capacitance once drawn").
     - pixel configuration (fd_gain rows and the wide-stub fault); cg and noise benches.
     - closed: C_T 3.79 fF at tt, 34.3 to 36.2 uV/e-, read noise 5.54 to 8.13 e- (6.82 e- at tt,
       under the 7 e- goal), full well 13,724 to 14,429 e- (sign-off run on c0affe7 and make
       full-well-base, extracted).
   * - D-2
     - The comparator's clock track beside ob made the latch go the same way for any input within
       5 mV.
     - serious
     - Track order with each pair between static lines and supplies between the clock and the latch
       nodes.
     - comparator_offset row; the clock-track fault.
     - closed: offset 0.12 to 0.75 mV at five corners (comparator configuration).
   * - D-3
     - The clock's track facing inn in the next channel made the two swap states differ by 0.29 mV.
     - serious
     - Every channel that faces the clock or the inputs ends in a supply track.
     - comparator_swap row.
     - closed: 0.018 to 0.027 mV at five corners (sign-off run on c0affe7).
   * - D-4
     - vbn's track beside cal_b moved vbn by about 4 mV at cal_done, and the residual read 1.29 mV
       nominal at tt.
     - serious
     - A vss track between vbn and cal_b.
     - residual_offset and residual_offset_row.
     - open: the specification's 1.5 mV is met (0.91 mV worst), the project's 0.75 mV is missed at
       slow_hot and fast_hot in 3 of 100 samples (sign-off run on c0affe7); listed in
       signoff/pending.
   * - D-5
     - The drawn comparator (about 90 by 217 um) does not fit a column pitch.
     - minor
     - Redrawn with the core as a strip.
     - none yet.
     - open: later part (the strip); listed in signoff/pending as comparator_pitch.
   * - D-6
     - The large-fd MIM sized on the schematic (1.46 um) read 23,748 e- and 10.77 e- extracted.
     - minor
     - Sized again on the extracted layout (1.28 um).
     - full_well rows of the large-fd configuration.
     - closed: as V-4.
   * - D-7
     - With the drawn comparator's slower latch and own offset, the model bench's decision deck at
       one step of overdrive saw no decision at slow_hot and fast_hot, so the model's gain was not
       measured there.
     - serious
     - The decision deck runs at two steps either side of the balance.
     - model bench (model_gain at five corners).
     - closed: 0.58 to 1.60 % for the base and 0.53 to 1.49 % for the large-fd pixel at five
       corners (model bench, build/model_fix and build/model_fix_lfd, with the sign-off run on c0affe7).
