# Design notes

Each design failure met while designing, with its cause and fix, and the sweeps that chose sizes.
Figures are from the schematic (ngspice, IHP SG13G2 models) unless marked extracted (the drawn
readout core) or as the model; the run that made each is named.

## Sizing of the pixel follower (model/noise_budget.tcl)
The charge-driven follower model (model/noise_budget.tcl in its first form, derived from first
principles before it followed the paper's equations (3) to (10); see its
header) was swept at tt over W 0.5-4 um and L 0.6-2 um of sg13_hv_nmos, at I_col = 15 uA, with
device figures fitted to ngspice operating points. Model figures (e- rms, tt):

| W/L (um) | C_T (fF) | alpha_M | gm (uS) | CG_col (uV/e) | white | flicker | S/H kT/C | followers | total |
|---|---|---|---|---|---|---|---|---|---|
| 1.5/0.6 | 2.71 | 1.85 | 93 | 49.7 | 1.67 | 1.97 | 1.83 | 2.59 | 4.09 |
| 1.0/1.2 | 2.72 | 2.07 | 53 | 49.6 | 2.08 | 1.61 | 1.84 | 2.60 | 4.13 |
| 1.2/1.0 | 2.80 | 2.06 | 64 | 48.1 | 2.02 | 1.73 | 1.89 | 2.68 | 4.22 |
| 2.0/0.6 | 3.12 | 2.00 | 107 | 43.2 | 1.94 | 2.13 | 2.11 | 2.98 | 4.65 |
| 3.0/0.6 | 3.93 | 2.19 | 128 | 34.2 | 2.46 | 2.43 | 2.66 | 3.76 | 5.76 |

The sweep is flat near its optimum (4.1-4.3 e-). The drawn pixel uses W/L = 1.6/1 um (L 1 um for a flat
gain, see "Lag of the photogate") with a 2 fF MIM on fd, because the swing, not the noise, sets
C_fd: every row carries a 10,000 e- bias charge (below), so 20,000 e- must fit in the 0.85 V that
col has at slow_cold.

Failure met: the first sweep, with no floor on C_T, picked W/L = 0.3/1.0 um at C_T = 1.8 fF
(75 uV/e at col): 10,000 e- would swing col by 750 mV and saturate it at slow_cold. Fix: a floor
C_T >= 10,000 q A_sf / 0.5 V in the sweep.

## Conversion gain far too high on the first netlist (pixel)
First row read at tt: 91 uV/e at the output (C_fd about 1.3 fF: the junctions that the model
computes for narrow devices are tiny, and the follower's gate is bootstrapped), so a 10,000 e- row
would swing 0.9 V and clip the chain. Fix: a 2.6 fF cap_cmim on fd, the floating diffusion's size
setting: 29 uV/e at tt (signoff sim cg, tt, schematic).

## Reset lift of fd (DR-5) and the voltage plan
The reset pmos (0.4/1 um) lifted fd 0.45 V above vrd at turn-off at 1.3 fF: its channel charge,
then the follower's gate-source bootstrap as col rose. With C_fd at 4.4 fF and W = 0.3 um the lift
is 0.17-0.18 V at tt (fd 3.15 V against vrd 2.97 V; signoff sim cg, tt): fd stays 0.15 V below
vdd, so the reset pmos keeps a small back-bias, but the plan's 30 mV lift is not reached. The
committed pixel (follower 1/0.8 um, 2.6 fF MIM) lifts fd about 0.17 V as well. Measured voltage
plan (signoff run, schematic): col falls to 1.00 V (tt), 0.66 V (slow_cold), 0.65 V (slow_hot),
1.35 V (fast_hot), 1.25 V (cross_cold) after a 21,500 e- row (settle bench); the column load's
units keep 0.23-0.36 V under the cascode, so the load holds down to about 0.5 V at col.

## Bias start-up loop (col_load)
The first col_load made vbc from a branch cascoded by vbc itself, and the reference diode's
cascode was also gated by vbc: a loop with a zero-current state, and the simulation found it
(vbn at 15 V, vbc 0.17 V). Fix: the reference is a plain diode of four units fed by iref, and
every other branch follows it; there is no loop, so nothing has to start up.

## Operating point of the benches
ngspice's operating point failed (gmin and source stepping, then the transient fallback) for the
whole column: pg is connected at DC only through the transfer gate's subthreshold current. A
supply ramp from 0 V let it converge, but the bias filters (1 Mohm on the gates of about 40 units,
nearly 3 pF) then took over 10 us to settle. Fix: supplies at their value and `.ic v(pg)=1.7` in
benches/common.inc; the first calibration slot empties pg from there. That converged at tt but
not at slow_cold, where the run silently fell back to ngspice's transient operating point: the
bias lines (1 Mohm filters, microseconds) were still settling during the rows, and the settle
bench read 7.46 mV at slow_cold (col still drifting). A first guess blamed the column load's
headroom, and the load's units were given more drain voltage (vbc diode W/L 0.25 -> 0.13: 0.39 V
instead of 0.21 V at slow_cold), which is kept as margin but changed nothing (7.22 mV). The
cause was the operating point; fix: `rshunt=1e15` in the sign-off configuration's spice options
(1e15 ohm from each node to ground: 0.7 uV/us on fd), after which the operating point converges
and the settle figure is 0.073 mV at slow_cold (signoff sim settle, slow_cold, schematic).

## Lag of the photogate (design-review case of the second review: charge left on pg)
The bench's photogate is a 5 fF capacitor emptied by the transfer gate in subthreshold, so its
empty level depends on how long and after what the gate conducted. Recorded attempts, row bench
at tt (pixel, column load and core, code 16), lag = CDS(dark after 10,000 e-) - CDS(dark):
1. No bias charge, tx high 2.6 us in calibration, 40 ns charge pulse: dark rows drift by
   tens of mV row to row (the first after calibration 18-54 mV low).
2. A bias charge in every row (2,000 / 4,000 / 6,000 / 8,000 e-): 20 / 3.7 / 2.6 / 1.4 mV after a
   bright row, but the first dark row after calibration still 4-18 mV low, because a tx held high
   for microseconds empties pg about 110 mV further than a 130 ns transfer does.
3. Transfer gate sizes W/L 0.4/0.6, 0.4/1.2, 0.4/2, 0.6/1.6, 0.6/2, 1/1.5, 1/2, 1/2.5, 1/3, 1.5/3,
   2/3, 3/4, 4/6 um (6,000 e- bias): lag 1.6-1.8 mV at best (1/2 um), worse for larger gates (more
   channel charge) and for L 0.6 um (drain-induced barrier lowering: the transfer gate's current at
   the end of the window falls 22 % when fd is 0.37 V lower, so a bright row leaves pg lower).
4. tx high at vdd, vdd - 0.3 V and vdd - 0.6 V; tx falling edge 2, 20 and 50 ns; the charge as a
   10 ns pulse at the start of the window instead of 40 ns in its middle: no change beyond 0.1 mV.
5. Calibration with tx pulsed at the row cadence (with the bias charge) instead of held high: the
   first dark row now matches the second within 0.1 mV.
6. C_fd raised by the fd MIM (1.32 -> 1.55 -> 1.8 um square): lag 1.72 -> 1.20 -> 0.95 mV on
   the row bench, but the gain falls with it (29.5 -> 24.0 -> 19.4 uV/e-): the lag stays about
   0.58 % of the signal, and at 19 uV/e- the read noise would pass 12 e- at slow_hot and the gain
   would come close to 15 uV/e-. Not taken.
7. The whole column at tt with attempts 3-5 kept (transfer gate 1/2 um, 6,000 e-): lag 1.30 mV,
   10k/5k ratio 2.019, dark residual -1.9 mV, so column.ok = 0 (signoff sim column, tt). With a
   10,000 e- bias: lag 0.81 mV but the dark residual -3.7 mV, because the chain's gain rose 1.3 %
   from the reset level down. The pixel follower (W/L 1/0.6 um) caused it: its output
   conductance at L 0.6 um. At L 1 um (W 1.6 um, fd MIM cut to the kit's least, 1.14 um square,
   to keep the gain near 27 uV/e-) the gain is flat to 0.3 % and, with 10,000 e- of bias: lag
   0.21 mV, ratio 2.004, dark residual -0.49 mV, column.ok = 1 at tt (signoff sim column, tt, on
   a copy). With 6,000 e-: lag 0.67 mV, ratio 2.014; with 4,000 e-: lag 1.52 mV, ratio 2.029
   (fails). Most of the lag had come through the follower, not only through pg.
8. That pixel (follower 1.6/1 um, MIM 1.14 um) then missed the settling figure: 0.84 mV at tt,
   2.26 mV at slow_hot, 1.22 mV at fast_hot (signoff run, every corner). See "Settling after tx
   closes" below for the trade that followed.
Result kept: transfer gate 0.6/1.6 um, follower 1/0.8 um, fd MIM 1.32 um square (2.6 fF), column
current 25 uA, bias charge 10,000 e- (about 290 mV of the output's swing), tx high vdd - 0.6 V,
tx pulsed in calibration: at tt lag 0.67 mV, ratio 2.007, dark residual -0.29 mV, column.ok = 1
(signoff sim column, tt, on a copy identical to the committed cells).

## Settling after tx closes
When tx falls, the transfer gate's channel charge and overlap kick fd down by about 130 mV, and
col must settle from there within 400 ns. col settles with the follower's gm reduced by the
bootstrap of its own gate capacitance (fd floats and follows col through Cgs: the effective
conductance is gm (1 - Cgs / C_fd,total)), so a larger follower gate settles slower. Figures at
slow_hot (signoff sim settle, slow_hot, on copies; bias 10,000 e-, step 490-580 mV):

| follower W/L (um) | transfer gate | I_col | err_mv |
|---|---|---|---|
| 1/0.6 | 1/2 | 15 uA | 0.45 |
| 1.2/1 | 1/2 | 15 uA | 2.05 |
| 1.2/0.8 | 1/2 | 15 uA | 0.94 |
| 1/0.8 | 1/2 | 15 uA | 1.33 |
| 0.8/0.8 | 1/2 | 15 uA | 2.04 |
| 1.2/1 | 1/2 | 20 uA | 1.01 |
| 1/0.8 | 1/2 | 20 uA | 0.64 |
| 1/0.8 | 0.6/1.6 | 20 uA | 0.59 |
| 1/0.8 | 0.6/1.6 | 25 uA | 0.44 (slow_cold 0.46) |

The last line is the committed design: L 0.8 um keeps the gain flat enough for the dark residual
and the lag, and 25 uA (power about 285 uW against 450 uW) buys the settling; the margin is
small (0.44 mV against 0.5 mV).


## Noise budget against .noise; the bias lines (DR-11)
The noise bench (benches/noise.sp, an estimate: .noise in the tracking state, CDS-weighted by
benches/cds_noise.tcl) gives 6.96 e- at tt, 5.98-8.07 e- over the five corners (signoff sim noise,
each corner, schematic); the budget (model/noise_budget.tcl fed with the bench's device figures)
gives 6.28 e- at tt. The bias lines add 1.0-2.0 e- (bias_e, lines held by a 1 F capacitor in a
second run), over the 1 e- planned at tt and the hot corners: the filters (1 Mohm rhigh) and the
load's gm pass more than planned. Not changed yet.

Failure met: the budget refused temperatures below 0 C (it required temp_c to be positive), so
the noise bench's post script stopped at slow_cold and cross_cold. Fix: temp_c takes either sign,
and only a value below absolute zero is refused.

## Settling and the slowed column (DR-4)
A copy with half the column load's units (6 of 12, half the current) gave err_mv = 1.387 mV at tt
against 0.5 mV (settle bench on that copy, run once outside CI, not in the repository): the figure
catches a slow column. The settle bench first tracked nothing: gen_rows.tcl's track mode ramped
shs down across each row when there were two rows or more, and every row ended in the next row's
reset; fixed in the generator (in track mode shs stays closed to the end; rst_b stays high after
the last row).

## Trim search: sequence and rounding
The search (rtl/trim_sar.sv) counts the clock edges since reset release. E0 is the first rising
edge that samples rst_n high, and the edge En is taken with step = n.

| edges | what happens | clocks |
|---|---|---|
| E0 to E4 | settle at trim 32 (code 16, th off), as in reset | 4 |
| E4 to E14 | run 1, swap = 0, bits 4 to 0: an even edge applies a trial code, the odd edge after it raises cmp_clk, the next even edge drops cmp_clk and reads dec | 10 |
| E14 to E24 | run 2, swap = 1, the same with dec inverted | 10 |
| E24 to E26 | the last decision applies the final trim and returns swap to 0 | 2 |
| E26 | cal_done rises and stays; the code holds until the next reset | |

That is 26 clocks, 2.6 us at 10 MHz. Only step[0] changes at E0, so a release of rst_n close to E0
moves the sequence by one clock at most and never splits the state.

dec = 1 means out_r is above out_s with swap = 0, so the trial bit is kept (more sink current is
needed on out_r). With swap = 1 the comparator sees the inputs the other way round and the bit is
kept when dec = 0. A run that saturates at 0 or 31 is left as it is.

Every trial has th on, so a trial tests the code c + 0.5 and a run returns c = floor(x - 0.5) for
the ideal code x that it sees (its comparator offset included), 0.5 to 1.5 units low. Adding one
unit back to each run and taking the mean gives trim = min(63, c1 + c2 + 2) in half units, which
lies within 0.5 unit of x because the two comparator offsets cancel in the mean. With no offset and
an ideal code of 16, the trials 16.5 (cleared), 8.5, 12.5, 14.5 and 15.5 (kept) give c = 15 in each
run, and 15 + 15 + 2 = 32 half units is code 16 with th off.

## Pixel and column load without a bias charge

Every bench now delivers the signal charge alone. The photogate is a current pulse into pg inside
the tx window, there is no capacitor on pg, and the transfer gate's pg-side junction is given near
zero (as 1e-20 m², ps 1e-14 m, so ad and pd are given as the kit would compute them for the fd
side). No row and no post script carries or subtracts a bias charge. column_ok reads the dark
level, the gain and the 10k/5k ratio from the CDS as it comes.

Figures below are from the schematic. Each names its bench and corner.

### Row select compressed the gain near the reset level
With the bias charge gone, the rows start at the reset level, where the first cut's row select
(W/L 4/0.6 um) sat in triode with 37 mV across it and a small overdrive, because col is high and
the body effect raises its threshold. The gain from fd to col rose 3.1 % from fd at 3.15 V to
2.8 V (DC sweep of the follower and row select at tt, 25 uA), and the column bench at tt read a
10k/5k ratio of 2.038 against 2.04. We widened the row select to 16/0.6 um, which leaves 10 mV
across it and a slope change of 0.7 % over the same range. The column bench at tt then read a
ratio of 2.025, and the cg bench reads a gain from fd to col of 0.828 at the reset level and 0.837
about 300 mV below it (tt).

### Floating diffusion
The fd MIM is the kit's least, 1.14 um square. The cg bench reads 33.8 uV/e- at tt, and the noise
bench reads 41.8 uV/e- at fd (C_T 3.83 fF) with a follower Cgs of 2.48 fF. The gate's share of
fd is 0.42, a little above the first cut's 0.38.

### Reset rail
vrd first took a fixed margin, 5 uA in rppd. The settle bench reads a reset lift of 155 mV at
slow_cold, 183 mV at slow_hot, 196 mV at tt and 243 mV at fast_hot, because rst_b swings to vdd.
Failure: with 70 kohm, fd reset only 67 mV below vdd at fast_hot (margin 310 mV at the low sheet
resistance). With 87 kohm it was 194 mV below at fast_hot, but the margin was 467 mV at slow_hot
(high sheet resistance), and col then fell to 0.65 V at the end of the settle bench's 517 mV step.
Fix: the margin follows the supply as the lift does. A current (vdd - Vgs) / R1 through 245 kohm
of rppd is mirrored at half into 75 kohm of rppd. The two resistors' ratio sets the margin, so the
sheet resistance corners drop out and the temperature coefficient is rppd's. The settle bench then
reads a margin of 332 mV at slow_hot (fd 148 mV below vdd) and 427 mV at fast_hot (183 mV below).

### Column load headroom
The first cut's units kept Vds 0.19 V against Vdsat 0.20 V at slow_cold. The cascode bias is now
a replica of the load's cascode at its current density, with its source lifted by 5 uA in
80 kohm of rppd, so the units keep about 0.4 V.

Failure: with a 90 kohm lift the units had 252 mV beyond Vdsat at slow_cold, but at slow_hot,
where col fell to 0.72 V after a 517 mV step, the 8 um cascode was 7 mV into triode. Fix: the
cascode widened to 16 um (replica 3.2 um) and the lift back to 80 kohm. A 24 um cascode was tried
too; the column's own settling at slow_hot rose from 0.485 to 0.517 mV with it (column_err_mv,
settle bench), so 16 um was kept.

### The signal sample keeps moving after tx closes
Failure: the settle bench reads 2.6 to 3.5 mV against 0.5 mV at every corner, while the column
alone settles within 0.49 mV at slow_hot (column_err_mv, fd's own motion taken out at the chain's
gain). fd falls 0.9 to 1.5 mV/us long after tx has closed.

Cause: with no junction on pg, the only capacitance left there is the transfer gate's own overlap
and fringe, about 0.24 fF. When tx falls, pg follows it down to about -0.28 V (slow_hot), so the
gate-source voltage of the transfer gate is kept and its threshold drops by the body effect. The
gate then drains pg into fd in subthreshold, a charge of about C_pg n U_T ln(t2/t1): 80 e-, or
3 mV at fd, between 400 ns and 2 us after tx closes. A real photogate's well is held by its own
gate, so this is the bench photogate's property, but the bench is what the row judges.

Attempts (settle bench at tt unless noted; the column bench at tt for the lag and ratio):
1. Transfer gate at the kit's least width, 0.3/1.6 um, pg junction near zero: the overlap halves
   and so does the drift, 1.39 mV. The lag grows to -0.94 mV and the ratio is 2.011. Not taken,
   because it still fails and leaves no room on the lag.
2. A 50 ns tx falling edge instead of 2 ns: 2.55 mV. The drain follows n U_T ln(t2/t1), which
   the edge does not change, as expected. Not taken.
3. The kit's own pg-side junction (as 0): pg then follows tx only partly, the gate turns off
   hard, and the settle bench reads 0.158 mV. At 0.6/1.6 um the ratio is 2.057 (fails) and the lag
   0.39 mV. At 0.3/1.6 um it reads 0.152 mV with ratio 2.029, lag -0.33 mV, dark 1.41 mV and
   36.9 uV/e-, every part of column.ok within its bound. This puts a diffusion on pg, which a
   photogate does not have. Not taken. It is kept here as the measured alternative.

Three more attempts changed the bench's photogate or the gate's junction (schematic; settle bench
at tt and slow_hot, column bench at tt and slow_cold unless noted):
4. The kit's own pg junction at 0.3/1.6 um, at every corner: the settle bench reads 0.14 to
   0.37 mV, but the column bench fails at slow_cold with a 10k/5k ratio of 2.093 (ok at the four
   other corners, ratio up to 2.036). The junction gives pg about 0.4 fF, and its empty level
   depends on how it is reached: after dark rows the window ends with pg at 1.70 V, after the
   first lit row at 1.52 V. The 0.18 V between them holds about 450 e-, which the first lit row
   loses.
5. A floor under pg (a junction-free bench diode to 0.9 V) standing for the photogate's empty
   well after the transfer: 0.19 mV at tt, but it takes the charge that the gate's channel returns
   to pg at turn-off, which a lit row must then make up, so the 5k row lost about 2,000 e- (ratio
   2.69 at tt).
6. The photogate's gate clocked opposite to tx and coupled to pg as strongly as the transfer gate's
   overlap, so pg no longer follows tx down: 0.21 mV at tt and 0.40 mV at slow_hot, but pg then
   holds charge between rows, and the ratio reads 2.07 at tt and 2.22 at slow_cold, the lag
   +0.7 mV.

The figure and the function row pull the bench's pg node two ways. A node with any capacitance
keeps an empty level that depends on history (ratio, lag), and a node with none lets the transfer
gate conduct after tx falls, because pg follows its gate down and the gate never reaches cut-off.
A real photogate holds its well with its own gate and has no node at all, which a compact model
cannot show with a free node. After these six attempts the row read 1.92 to 3.50 mV (signoff run
of b70bfc8) while the column alone settled within 0.17 to 0.48 mV (column_err_mv).

7. The photogate held between transfers (taken). A photogate's empty well is held by its own gate,
   so the benches now hold pg (benches/common.inc, PHOTOGATE HOLD) through 1 mS at the level
   where a copy of the transfer gate at tx's high level passes 0.1 nA, except while a pulsed tx is
   fully high. The signal pulse comes after the release (527 ns into the row instead of 523 ns),
   so the hold takes none of it. The first try released pg 0.5 ns after tx's edge, while tx's line
   was still rising through its 1 kohm: the last 0.25 V of the rise kicked the released pg up by
   0.11 V, and every window, dark ones too, moved about 160 e- to fd. Released 3.5 ns after the
   edge, pg creeps 27 mV above the hold's level (1.895 V at tt) by the end of a dark window, and
   a lit window ends 11 mV above it (a copy of the settle bench printing pg, tt). At tt the
   settle bench then read 0.274 mV with fd drifting 0.04 mV/us (against 1.2), and the column
   bench read ratio 1.9965, lag 0.05 mV, dark 1.76 mV and 35.4 uV/e-. The column bench read
   ratios of 1.9966 to 1.9979 and lags of at most 0.065 mV at the other four corners (one run a
   corner, core extracted). The settle bench read 0.51 mV at slow_hot, the column's own tail
   (next section).

The pixel keeps the transfer gate at 0.6/1.6 um with the pg junction near zero.

Before that, the column's own settling at slow_hot (0.48 mV) left little room once the drift
was gone. Two ways to more room were measured and not taken (settle bench at slow_hot, column
bench at tt and fast_hot):
- 24 load units (30 uA): column_err_mv 0.40, but the cascode keeps only 69 mV at col's lowest.
- Follower at 1/0.6 um: column_err_mv 0.29, 37.6 uV/e- at tt, lag -0.60 mV, but the 10k/5k ratio
  reads 2.036 at fast_hot, 4 thousandths from its bound.

### The column's own tail: the bias lines' recovery
With pg held, the settle bench at slow_hot read 0.511 mV. col kept falling 0.2 mV between 600 ns
and 2 us after tx closed, and fd followed it by 0.075 mV through the follower's gate (fd floats).
vbn had dipped 0.12 mV when the 560 mV signal step pulled the cascode's source nl down 9 mV,
through the gate-drain overlap of the 20 load units, and came back through its 1 Mohm filter,
63 uV between the two sampling instants: about 0.1 % more load current as the row was read. vbc
took a kick from col through the cascode's Cgd and came back 1.9 mV over the same time.

Fix: the filters of vbn and vbc at 0.5 Mohm and 1 pF each, instead of 1 Mohm and 0.5 pF: the
corner stays where it was and the kick halves. Settle bench at slow_hot: 0.458 mV with vbn's
filter alone, 0.4245 mV with both. A cascode of 32/2 um instead of 16/1 um, so that nl moves
less, read 0.495 mV with vbn's filter alone: its larger gate took a larger kick on vbc, and the
cascode kept only 94 mV beyond saturation at slow_hot. Not taken.

In the signoff run of f07c253 (core extracted, other blocks schematic) the settle bench reads
0.18, 0.12, 0.42, 0.23 and 0.12 mV (tt, slow_cold, slow_hot, fast_hot, cross_cold), of which the
column alone (column_err_mv) is 0.12, 0.08, 0.30, 0.15 and 0.08 mV, and fd drifts 0.007 to
0.022 mV/us. make crossings reads 0.12 to 0.40 mV at its six crossings (doc/crossings.md). In the
same run the bias start-up takes 11.5 to 14.5 us (15.8 us before), the read noise at tt is
6.92 e- (7.05 before; bias_e 2.5 to 4.7 e-), and the residual after trim is at most 1.17 mV
(cross_cold) and 1.15 mV at fast_hot, where it was 1.49 mV. Which of the two changes moved the
residual was not run apart.

### Lag
With pg held between transfers the lag is 0.05 to 0.09 mV at the five corners and the dark level
1.47 to 1.94 mV, of which the tx pulse itself (injection_mv) is 1.31 to 1.75 mV (signoff run of
f07c253). A released pg creeps 27 mV up from the hold's level in a window without charge, about
40 e- on its 0.24 fF, and at tt a dark transfer lowers fd by 1.82 mV, about 43 e- (model bench's
pixel deck).
Before the hold, the drain of pg set the lag: after the 10,000 e- row pg started the next window
lower, ended it holding more charge, and the dark row after it read less. Before the reset rail
followed the supply, the column bench read -0.98 mV at fast_hot, within 0.02 mV of its bound,
because fd sat only 67 mV below vdd there and the reset pmos leaked; with that rail and the free
pg it read -0.76 mV.

### A column run stopped at cross_cold
The column bench at cross_cold once stopped with "timestep too small" at 1.2535 us, just after a
clock edge in calibration, with no node moving fast. The same deck with the kit's pg junction ran
past that point, and so did the bench after the column load changes above. The pg node, near
floating at -0.3 V and -40 C, is suspected but not shown.

### Noise bench
Each sample's noise is now taken with the one hold that tracks at its instant, so col carries
3.01 pF (2 pF line, 10 fF wire, one 1 pF hold), not both holds. The CDS weight goes on the mean of
the reset-sample and signal-sample spectra, which are equal by symmetry. The operating point
converges by dynamic gmin stepping at every corner, with no transient fallback (run logs). The
5 uA reference is noiseless in the bench. The post script prints iref_e_per_pa, the read noise that
1 pA/sqrt(Hz) of white noise on the reference would add, so the datasheet can bound it.

### Results of the pixel with the first comparator
These runs predate the preamplifier comparator, the tracking trim DAC and the drawn core. The
README gives the sign-off run of the committed tree. Schematic, one run a corner. The settle figures are from the settle bench and the others from the
bench named in each row.

| figure | bench | tt | slow_cold | slow_hot | fast_hot | cross_cold |
|---|---|---|---|---|---|---|
| column.ok | column | 1 | 1 | 1 | 1 | 1 |
| gain, uV/e- (10k row) | column | 35.3 | 33.1 | 32.3 | 37.7 | 36.1 |
| 10k/5k ratio | column | 2.023 | 2.019 | 2.031 | 2.032 | 2.015 |
| dark level, mV | column | 1.35 | 1.24 | 1.20 | 1.20 | 1.36 |
| lag, mV | column | -0.78 | -0.56 | -0.64 | -0.76 | -0.78 |
| injection_mv | column | 0.84 | 0.66 | 0.67 | 0.76 | 0.83 |
| pg_margin_mv | column | 773 | 902 | 705 | 660 | 882 |
| err_mv | settle | 2.64 | 1.87 | 3.06 | 3.43 | 2.06 |
| column_err_mv | settle | 0.26 | 0.17 | 0.48 | 0.35 | 0.17 |
| step_mv | settle | 564 | 530 | 517 | 603 | 575 |
| lift_mv | settle | 197 | 155 | 184 | 244 | 190 |
| vrd_margin_mv | settle | 375 | 320 | 333 | 428 | 409 |
| unit_margin_mv | settle | 178 | 224 | 189 | 131 | 199 |
| cascode_margin_mv | settle | 481 | 271 | 116 | 718 | 756 |
| read_e | noise | 6.37 | 5.62 | 7.37 | 7.00 | 5.42 |
| bias_e | noise | 2.02 | 1.40 | 2.30 | 2.67 | 1.50 |
| iref_e_per_pa | noise | 0.40 | 0.24 | 0.45 | 0.64 | 0.29 |
| nl_pct | linearity | 0.35 | 0.28 | 0.46 | 0.39 | 0.21 |
| span_mv | linearity | 503 | 473 | 461 | 538 | 514 |

At tt the cg bench reads 33.9 uV/e- and the power bench 317 uW, of which the reset rail's supply
reference takes about 33 uW. A settle run at fs, 3.6 V and 85 C (outside the configured corners)
reads a lift of 227 mV, fd 201 mV below vdd, and 949 mV of room beyond saturation for the column
follower's pmos source at the reset level.

These runs were made with the solver option klu in the spice options. The column bench at
cross_cold without it, on the same cells, runs to its end and gives the same parts within 0.01 mV
(ok = 1).

## Drawn readout core

The core is drawn by `layout/readout_core.tcl` (`make layout`) from the kit's Magic device
generators, as one cell with the ports of `cells/readout_core.sp`. The trim DAC's 48 units sit in
four rows of twelve, the lower two rows interleaving the bits and the upper two their point
reflection, so every bit, the fixed out_s units and the half cell share one centroid. Each row
ends in a dummy unit on vss at either side. The DAC's unit reference sits directly above the
units it feeds: an nmos row (the nu diode, the 10/2 um sensing device and the 4/1 um loop
device) with the 200 fF MIM at its right end, then a pmos row (the 10/2 um mirror pair and the
0.1 uA bias device on vbp). The 100 kohm rppd is one straight bar of the schematic's 192 um,
upright to the right of the DAC, its lower end on the first DAC row's substrate tie strip and its
upper end brought down to gr's track on Metal2. Above the reference are a row for the nmos
switches and inverters, a pmos row with the followers' source units in the order r s s r r s s r,
and the two followers in wells of their own. The sample capacitors are a 4 by 6 array of 250 fF
units, two rows of A B B A inside a ring of dummies.

![Drawn readout core](readout_core.png)

Every row is routed the same way. Source and drain contacts drop on Metal2 to Metal3 tracks in the
channel below the row, gates rise to tracks in the channel above, and each track runs to its net's
Metal4 spine left of the rows. Each hold collects its capacitor units on TopMetal2 in a gap
between columns and comes down on a TopMetal1 vertical to its spine. Every gap of the array has a
TopMetal1 line on vss.

Magic writes the rppd bar without EXTBlock (111/0), without which the kit's decks see no
resistor. The script writes Magic's GDS to a scratch file and `layout/extblock.py` (KLayout)
adds EXTBlock over the bar's body and heads, 0.18 um beyond the poly as the kit's PCell draws
it. The bar is generated with 'bar 0' and no guard ring, so its body terminal is the substrate
(vss).

Figures of `signoff run signoff/readout_core.toml` (extracted, capacitance only):

| Figure | tt | slow_cold | slow_hot | fast_hot | cross_cold |
|---|---|---|---|---|---|
| core.offset_mv (mV) | 0.86 | 0.75 | 0.76 | 1.01 | 0.96 |
| core.gain | 1.000 | 0.999 | 0.999 | 1.000 | 1.000 |

The same bench on the schematic reads an offset of 0.011 mV and a gain of 1.002 at tt. With the
reset switch pair first in its row the extracted offset was 0.20 to 0.25 mV. With the signal pair
first (see below) hr has 0.32 fF to shb_s and 0.095 fF to shs, and this bench lets shs open while
hr holds, which adds about 0.7 mV. The column's rows close and open shs while hr holds, so there
the two edges cancel. The layout is 52,838 um² and carries 1,128 fF of wiring capacitance. DRC is
clean in the kit's KLayout deck, LVS matches, and the layout fault (a source unit of the signal
follower wired to out_r) is caught by LVS.

The models configuration lists readout_core with its layout, so every row of
`signoff/alertcolumn.toml` simulates the extracted core, and the column no longer carries
estimated wire loads for it. Column bench, one run each (`signoff sim signoff/alertcolumn.toml
column`), extracted core against the schematic:

| Figure | tt, extracted | tt, schematic | slow_hot, extracted | slow_hot, schematic |
|---|---|---|---|---|
| column.ok | 1 | 1 | 1 | 1 |
| gain, uV/e- (10k row) | 35.17 | 35.22 | 32.20 | 32.24 |
| 10k/5k ratio | 2.030 | 2.029 | 2.038 | 2.038 |
| dark level, mV | 0.33 | 0.13 | 0.12 | -0.02 |
| lag, mV | 0.42 | 0.13 | 0.46 | 0.22 |
| injection_mv | -0.20 | -0.20 | -0.34 | -0.33 |
| trim code | 32 | 32 | 32 | 32 |

At fast_hot the column bench reads ok = 1 with a ratio of 2.038, dark 0.33 mV and lag 0.54 mV
(extracted), against 2.036, 0.11 mV and 0.17 mV on the schematic. With the extracted core it
also reads ok = 1 at slow_cold (ratio 2.025, dark 0.34 mV, lag 0.32 mV) and cross_cold (ratio
2.018, dark 0.40 mV, lag 0.35 mV). The schematic was not run at the cold corners. The cg bench at tt reads
33.77 uV/e- with the extracted core. The first drawn core's column run
read a lag of 1.12 mV with the earlier pixel, comparator and DAC. With the present cells the
extracted core adds about 0.25 to 0.3 mV of lag, within the 1 mV bound.

### Reset and signal holds' own switch lines
Failure: the first column run with the reference drawn read a 10k/5k ratio of 2.041 at
slow_hot (bound 2.04), against 2.038 on the schematic, and 2.034 against 2.029 at tt. The dark
level was 0.37 to 0.41 mV lower than on the schematic, and the ratio moves by about 0.0065 for
each mV of dark level at the 5k row's 157 mV. The tx injection was unchanged. In copies of the
tt deck each coupling capacitor of a group of nets was replaced by two of its value to vss.
Those of the bias lines (vbc, vbp, nu and the reference's nodes) changed nothing (dark
-0.35 mV), while those of hr and hs gave the schematic's dark level back (0.16 mV).

Cause: as a switch opens, sh falls and shb rises by vdd, and each hold takes the difference of its
couplings to the two lines. hs had 0.637 fF to shb_s and 0.175 fF to shs, hr 0.471 and 0.155 fF to
its own, so hs took 0.48 fC more (about 0.45 mV). Whichever pair is on the right of the nmos switch
row takes the more. Which of its wires does so was not isolated.

Fix: the signal pair comes first in the nmos switch row. The difference is then 0.17 fC the
other way (hr 0.580 and 0.149 fF, hs 0.552 and 0.173 fF). Mirroring only the signal pair left
0.36 fC, and swapping the pmos row's switch pairs as well changed nothing. The column bench at
slow_hot then reads a ratio of 2.038 and ok = 1 (table above).

### Reference devices that failed the kit's deck
- The 0.5/5 um pmos has source and drain contacts only 0.36 um tall, so the Metal3 exit's via
  left a Metal2 island under the least area, 0.17 um from the gate contacts' Metal2. A contact
  shorter than 1 um now lands its via at its middle with a Metal2 tab outwards.
- The router gave bias nets no track in the channel below a row, where they had never appeared
  as a source or drain. The nu diode's drain and the mirror's output were left open (LVS), so
  non-supply bias nets now take tracks there, ahead of the supplies.
- The rppd's lower end carried too little Metal2 for its via (M2.d), so a 0.36 by 0.5 um patch
  is added.
- EXTBlock grown from GatPoly alone covered only the bar's heads, because Magic writes the body
  on PolyRes alone, and LVS still found no resistor. It is now grown from both layers.
- The MIM's TopMetal1 strap was first 1 um wide with a 0.8 um TopVia1, against TopMetal1's
  1.64 um width (TM1.a) and its 0.42 um enclosure of the via (TV1.d). It is now 2 um wide with a
  1 um via, as in the capacitor array.
- The pmos reference row first had 0.5 um between guard rings, which left NWell notches under
  0.62 um (NW.b). The rings now abut, as in the other pmos row.

### Hold node beside the switch complement
The first extracted run of the core bench read an offset of 8.67 mV at tt. The hr track and spine
ran next to shb_r's, 3.6 fF in all, and shb_r rises by vdd as shr falls, so hr took about
11 mV more injection than hs. We now give the switch lines the first tracks of a channel and the
hold nodes the last, each with a free track on either side, and the hold spines only static
neighbours. The offset fell to 0.64 mV.

### Signal hold beside shs's spine
Moving the hs spine to the left (its tracks had crossed the whole 140 um row to a right-hand
spine) put it 1.6 um from shs's spine over 30 um. The extraction gave 1.46 fF between hs and shs
and the offset rose to 3.89 mV at tt. The switch lines' spines now keep 4 um or more from both
hold spines. The lowest track of a channel (hs in the pmos row) also lay 2.8 um over the top
track of the row below (shs), so rows now keep 4.3 um between their channels. The offset was then
0.60 mV.

### Coupling between the two holds
The first array ran each TopMetal2 strip across a whole row, over the other hold's plates. The
extraction gave 13.6 fF from hr to hs, and the gain from col to out_r - out_s was 0.987 against
1.002 on the schematic. Routing each plate into the gap above or below its row and adding vss
lines in the gaps left 2.4 fF, because a strip in a gap between rows still passed the other
hold's plates (A B B A over B A A B). In the whole column that coupling was a lag: when shs
closes 20 ns after shr opens, hs jumps from the last signal back to the reset level and pulled
the just-held hr by about 1.2 mV (lag 2.0 to 3.5 mV against 0.69 mV on the schematic). The
array is now A B B A in both rows, so each column holds one hold, and each hold's TopMetal2
strip runs in a gap that only its own plates and dummies border. The coupling is 0.44 fF and
the core's gain 1.000.

### Bias lines beside the code lines
In the same column run, vbn had 35 fF to t4 and vbc 20 fF to t3: the DAC rows' channels put the
bias tracks next to the code lines over 150 um. A code step at the end of calibration, or an
output swing, moves a bias line that its 1 Mohm filter restores only over microseconds, into the
next rows. The code lines now take the tracks next to the devices, two free tracks and vss
follow, then the bias lines. Below a row the supplies take the last tracks, since they face the
bias lines of the row beneath (out_s had 3 fF to vbn that way). Col moved one track away from
the switch lines, whose step it carried into the samples (3.9 fF to shb_s before), and its spine
lies 3.2 um from theirs. Each coupling to a bias line is now under 3 fF, col has 0.77 fF to
shb_r and 0.20 fF to shb_s, and the core's offset is 0.20 mV. The column's lag moved only from
1.14 to 1.12 mV with the last two changes, so its remaining cause is not found yet. With the
present pixel, comparator and DAC the extracted core's column run reads 0.42 mV at tt.

### Generator devices that fail the kit's deck
- A pmos with a guard ring and its gate contacted at one end only has 0.22 um of pSD around the
  gate at the other end, against 0.3 um (pSD.i). Moving the ring out with set_y_to_guard left a
  ThickGateOx band of 0.84 um (TGO.f, 0.86 um). Every pmos is therefore contacted at both ends,
  and its source and drain leave on Metal3 over the lower gate pads, back to Metal2 under the
  ring.
- The lower gate pads of the smallest pmos are under Metal2's least area, so they are extended
  downwards inside the ring.
- A substrate tie strip whose Metal1 stopped 0.2 um short of its contacts left every nmos body on
  an untied substrate in LVS. The strip's Metal1 now overlaps the contacts.

## Comparator: the kick and the two swap states

The first cut's StrongARM took out_r and out_s on its input pair directly. Its tail node sat at
0 V through precharge, and the pair's drains fell about 1.2 V before the latch fired, so each
decision put about 9.4 fC a side through Cgd onto the followers' 1 pF outputs. The trim code
changes out_r's follower current, so the two outputs recovered at different rates, and the
offset differed by about 1 mV between the swap states. The comparator's 24 tail units also sat
on the column's vbn line, which rose 5.8 mV during the search.

We now lead with a preamplifier and keep the latch small:

- The preamplifier's nmos pair is 24/2 um (48 um² a side) at 25 uA, with 50 kohm rppd loads
  (gain 6.7 at tt). Its tail is steady through the search, and the swap sits ahead of it, so its
  offset cancels in the two-run mean.
- The StrongARM's pair is 4/1 um with a 12 uA current-limited tail. Its kick lands on the
  preamplifier's outputs, and only what crosses the preamplifier's Cgd reaches the followers.
- The comparator has its own bias branch. A 0.5/2 um device samples vbn and feeds a pmos
  mirror. Its drain switch opens when cal_done rises, and cal_done also pulls both tail lines
  to vss, so readout pays nothing for the comparator: at tt the supply current falls by 32 uA
  when cal_done rises, and its tails keep 0.1 nA.

A first version of this shared one tail line between the preamplifier and the latch. The
latch tail's clocked drain kicked that line, the preamplifier's tail current jumped, and its
sources pulled both inputs down through Cgs: 10 mV at the swap node and 3 mV on out_s (about
3 fC) at tt. The fix gives the latch tail a line of its own, puts 200 fF on the preamplifier's
line and 100 fF on each preamplifier output. The kick on out_s fell to 0.36 mV.

Comparator bench, schematic, nominal devices. The offsets are the comparator's own, at code 16
in each swap state; the difference is the largest of codes 2, 16 and 30; the kick is the largest
dip of out_r or out_s within 30 ns of the clock's rise.

| corner | offset, swap low (mV) | offset, swap high (mV) | largest difference (mV) | kick (mV) | kick difference (mV) |
|---|---|---|---|---|---|
| tt | 0.014 | -0.009 | 0.023 | 0.32 | 0.03 |
| slow_cold | -0.009 | 0.004 | 0.012 | 0.34 | 0.03 |
| slow_hot | -0.008 | 0.003 | 0.011 | 0.28 | 0.02 |
| fast_hot | 0.006 | -0.001 | 0.007 | 0.34 | 0.01 |
| cross_cold | -0.010 | 0.000 | 0.010 | 0.37 | 0.04 |

A kick of 0.3 to 0.4 mV on 1 pF is about 0.3 to 0.4 fC a side, against the 3.5 fC that keeps the
two states within 0.2 mV at the range's end. vbn moves by less than 1 uV during a decision. The
bench resolves a threshold to about 0.03 mV, so the differences above are at its resolution. The
cold corners were also run with a decision 100 ns ahead of the measured one, as in the search,
and agree to 0.001 mV.

Over 10 mismatch samples at tt (comparator bench, schematic, default seed) the comparator's
offset spans -2.79 to +2.23 mV, 1.54 mV rms, so its 3 sigma is about 4.6 mV against 6 mV. The
two swap states differ by 0.010 to 0.024 mV in every sample, and the kick stays within 0.30 to
0.38 mV.

The bench takes about 1.3 minutes at tt, slow_hot and fast_hot and 5.5 minutes at slow_cold and
cross_cold. It searches each threshold by bisection, one 50 ns transient a step, and most of each
step is the operating point.

## Trim step over temperature

The step is the unit current over the follower's gm. With the unit fixed by the bench's 5 uA
reference, the step rose 0.28 %/K as the follower's gm fell with heat: 0.996, 1.209 and
1.412 mV at -40, 27 and 85 C (operating points, code 15 against 17, tt, schematic). A correction of N mV made
at 27 C is then off by about 0.17 N at 85 C.

The first attempt kept the unit structure (sink, cascode, switch) and changed only its gate
line. The units now take their gate from an nmos diode carrying a reference current equal to
the Vgs of a weakly inverted nmos (10/2 um at 0.1 uA) over a 100 kohm rppd resistor (+170 ppm/K).
In weak inversion that Vgs falls about 1.1 mV/K from 0.51 V, so the current falls about
0.24 %/K, close to the follower's gm. A second nmos closes the loop and drives the resistor, and
200 fF on its gate sets the loop's dominant pole. The reference and its mirror draw about
11 uA, about 35 uW at 3.3 V. The loop starts on its own, because the 0.1 uA bias comes from vbp.

Step in mV from the trim_step bench (operating points, code 15 against 17, schematic), each
corner's process and supply at the three temperatures:

| corner's process and supply | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, 3.3 V | 1.123 | 1.149 | 1.113 |
| slow (ss, wcs), 3.0 V | 1.132 | 1.166 | 1.141 |
| fast_hot (ff, bcs), 3.6 V | 1.114 | 1.128 | 1.076 |
| cross_cold (sf), 3.6 V | 1.164 | 1.193 | 1.161 |

The step now stays within 1.076 to 1.193 mV at these settings, whose resistor corner follows
the transistors', against 0.85 to 1.55 mV before. The spread of the resistor and of the nmos threshold partly cancel,
because ss comes with wcs resistors and ff with bcs. In a transient with t4 switching 16 units on
(ss, 3.0 V, -40 C, from the comparator bench's netlist), the units' gate line dips 32 mV and is
back within 20 uV after 90 ns.

Note that the DAC no longer loads the column's vbn line, which loses about 0.8 pF of gate
capacitance, so that line's filter corner rises.

## Residual offset over mismatch

Cal bench, schematic, 20 mismatch samples of the default seed, with the comparator and trim
DAC above:

| corner | largest residual (mV) | sample | step from the search (mV) |
|---|---|---|---|
| tt | 0.354 | 9 | 1.16 to 1.35 |
| slow_hot | 0.889 | 16 | 1.13 to 1.31 |

The first cut read 1.09 mV at tt and 1.58 mV at slow_hot (sample 7), which now reads 0.467 mV.
Sample 16 at slow_hot keeps 0.68 of a step, more than the mean's 0.5: its runs end at codes 12
and 15, and the final 14.5 lies across the 15 to 16 carry, whose unit mismatch the search never
sees. The comparator's offset from the two codes, (c2 - c1) / 2 times the step, is 1.7 mV rms at
both corners. That estimate is coarse, since each code carries a step of rounding; the
comparator bench's 1.54 mV rms above is the better figure.

## Held code over temperature (make drift)

`make drift` calibrates with the cal bench at tt and 27 C, then holds each sample's final code in
the drift bench at -40, 27 and 85 C and writes doc/trim_drift.md. A first drift bench had its own
netlist. With the same seed it drew other devices than the cal bench, so at 27 C it read 2.6 mV
at the held code of a sample that the cal bench had left at 0.17 mV. The drift bench now follows
the cal bench line by line, with the logic's outputs held by sources, and make drift stops unless
the held code gives back the cal bench's residual within 0.05 mV at 27 C.

With the tracking reference, make drift (tt, schematic, samples 1 to 3) finds the held code's
offset within 0.33 mV at -40, 27 and 85 C. The DAC's correction is 2.2 to 3.3 % smaller at both
ends than at 27 C (the step is flattest near room temperature), which the script states as -0.057
to +0.046 %/K, against 0.28 %/K for the fixed unit. A correction of 15 mV made at 27 C is then
off by at most about 0.45 mV at -40 C and 0.5 mV at 85 C. The offset before trim
also moves with temperature on its own (up to 0.13 mV over the samples), which no trim held from
start-up can follow.

## Residual offset with the drawn core
With the extracted core the residual rose: 0.56 to 1.01 mV over three samples at tt (make drift's
calibration) and up to 1.03 mV over 20 samples at slow_hot (cal bench), against 0.64 and 0.67 mV
on the schematic core (signoff run of the tree before the core was listed). Sample 2 at tt ends
at code 16 with 1.01 mV left.

Cause: the search compares the two outputs while both sample-and-holds track col, but the residual
is read, as the rows are, after both holds have opened. The difference between the two holds'
pedestals (the switch lines' coupling to each hold in the drawn core, and the switches' own
mismatch) is therefore never seen by the search. The sign-off run of the committed tree reads
at most 1.09 (tt), 1.01 (slow_cold), 1.03 (slow_hot), 1.49 (fast_hot, sample 3) and 1.20 mV
(cross_cold), so the row holds at fast_hot by 0.01 mV.
A fix is to calibrate on held samples: both holds open together before the first decision and
hold through the search, so the trim takes the pedestal difference as well. It was tried on a
scratch copy of the cal bench alone (shr and shs open at 600 ns, close again at 3.3 us for the
residual read at 3.4 us; samples 1 to 4, core extracted):

| sample | fast_hot, holds tracking (mV) | fast_hot, held (mV) | tt, holds tracking (mV) | tt, held (mV) |
|---|---|---|---|---|
| 1 | 0.718 | 0.321 | 0.780 | 0.335 |
| 2 | 0.587 | 0.036 | 1.007 | 0.460 |
| 3 | 1.489 | 0.149 | 0.563 | not run |
| 4 | 0.712 | 0.366 | 0.745 | not run |

It is not committed yet, because it changes the row driver's calibration sequence, every
calibration-state row file (gen_rows.tcl) and the drift bench, and needs a whole sign-off run.

We then tried it in the whole column: the holds open at 600 ns in the calibration slots of
gen_rows.tcl (tracking again 100 ns before the first row), in the cal bench and in the drift
bench. The cal bench at fast_hot read at most 0.73 mV over its 20 samples (sample 5), against
1.49 mV. The column bench at slow_hot, however, missed the function row: the 10k/5k ratio read
2.0432 against 2 +/- 0.04, with the dark row at -0.44 mV. The committed tree reads 2.0396 there
with the dark row at +0.12 mV.

Cause: the ratio is judged on the CDS as it comes, so a dark level d moves it by about -d/CDS(5k)
(0.003 for 0.5 mV). With the dark level taken out, the slow_hot ratio is 2.040 in both runs
((322.29 - 0.12) / (158.02 - 0.12) before, (321.74 + 0.44) / (157.47 + 0.44) after), so the row
has held at slow_hot only through a favourable dark offset. The linearity bench at slow_hot shows
where the chain bends: the first 2,860 e- give 88.8 mV and each later step 91.9 to 94.7 mV, so
the gain is lowest within about 100 mV of the reset level. A row select of 32/0.6 um (against
16/0.6 um) took the cg bench's gain from fd to col at the reset level from 0.809 to 0.814 at
slow_hot, and the column bench's ratio with held-sample calibration to 2.0411, still over.

A probe of the linearity bench at slow_hot (a scratch copy printing fd and both holds at each
sampling instant, schematic) shows that the bend is in the charge reaching fd, not in the chain
after it. fd fell 109.4 mV for the first 2,860 e-, 116.1 mV for the second, and 113.0 to 113.6 mV
for each later step, while the gain from fd to the holds stayed within 0.813 to 0.816. So about
66 e- stay on pg after each lit transfer and come out with the next one: the first lit row loses
them and each later row gets back what the one before it kept. This is the transfer gate's
subthreshold drain of the bench photogate's node, the same that moves the signal sample after tx
closes (see "The signal sample keeps moving after tx closes"). In the column bench the 5k row
follows a dark row and loses them, and the 10k row does not, which alone puts the ratio about
0.026 above 2.

Held-sample calibration stayed out of the tree until the slow_hot ratio had a margin of its own
(P-2 of the design review).

With pg held between transfers the charge no longer stays behind: the column bench reads ratios
of 1.9966 to 1.9979 at the five corners and the linearity bench 0.06 to 0.12 % (signoff run of
f07c253), so P-2 is closed. In the same run the residual is at most 1.17 mV (cross_cold) and
1.15 mV at fast_hot, 0.33 mV inside the limit. Held-sample calibration was not tried again: it
changes the calibration sequence that the row driver gives, and the residual now holds without it.

## Residual in a row's order and the fine phase

The first release searched with both holds tracking and read its residual after both holds had
opened together, an order that no row uses. In the drawn core hr couples about 0.16 fF more than
hs to the other side's switch lines, so with both holds opening together hr took about 0.7 mV more
pedestal. In a row, shs rises 20 ns after shr opens and falls again 550 ns later, so that charge
comes back off hr, and only the two holds' own pedestal difference stays.

The cal bench and the core bench therefore read in a row's order: shs holds, shr opens, shs tracks
again 20 ns later and opens 550 ns after shr, with the pixel in reset and tx low. The core's own
offset at code 16 then reads 0.23 to 0.36 mV at the five corners (build/core_rcol on 4169ab3),
against 0.75 to 1.0 mV before,
and its row is bounded at 0.5 mV, with a second row on its gain.

The search then gained a fine phase on held samples:

- The coarse search runs as before, twice, on tracking holds, because a code change while a hold
  holds moves that hold too.
- After the coarse mean is applied at E24, the row driver samples once in a row's order (shs at
  E25, shr 50 ns later).
- Two fine runs, straight and swapped, search a window of four codes about each coarse code
  (c - 2 to c + 1) on the held levels, and the mean of the two fine codes is applied at E40.
- cal_done rises at E42, 4.25 us after rst_n at 10 MHz.

On held samples each trial moves out_r - out_s by (1 + K) steps, because the follower's gate
charge comes off hr as out_r moves. K is 0.110 at tt and 0.114 at cross_cold (model bench, core
deck). The error acts on the two fine bits only. The cal bench prints the step seen between the
fine phase's first two trials (held_step_mv) beside the residual, and the trim_step bench gives the
step in a row at codes 0, 16 and 31 (1.044, 1.156 and 1.297 mV at tt, core extracted).

Sign-off run with the wire loads (cal bench, 20 samples at each corner, readout core extracted,
other blocks schematic, build/final on 8566930):

| corner | largest residual (mV) | sample | first release (mV) | held step (mV) | droop (mV) |
|---|---|---|---|---|---|
| tt | 0.443 | 7 | 1.01 | 0.98 to 1.56 | -0.018 to -0.009 |
| slow_cold | 0.509 | 18 | 0.93 | 1.09 to 1.55 | -0.011 to -0.006 |
| slow_hot | 0.601 | 14 | 0.90 | 0.90 to 1.50 | -0.032 to -0.023 |
| fast_hot | 0.543 | 9 | 1.15 | 0.85 to 1.46 | -0.025 to -0.013 |
| cross_cold | 0.485 | 7 | 1.17 | 1.15 to 1.60 | -0.010 to -0.002 |

The held step spreads more than the step in a row. It is taken between two neighbouring codes of
one sample, so it carries that pair's unit mismatch and the half cell's error, which the
trim_step bench's nominal steps do not. We have not traced the spread further. The droop
is the change of out_r - out_s while hr holds for 1.35 us, as long as at the fine phase's last
comparison, and stays within 0.032 mV at 85 C against the 0.05 mV row.

The fine window reaches a pedestal difference of -2 to +1 steps about the coarse code. The core
deck's pedestal difference is +0.27 mV at tt and +0.30 mV at cross_cold, about a quarter of a step,
so the window keeps at least three quarters of a step on either side.

### The core bench's column source

The core bench drove col through 4 kohm, taken as the pixel follower's 1/gm at 25 uA. The model
bench's pixel deck measures col's source resistance, the follower with the load on col, at 10.0
kohm at tt and 8.3 to 11.9 kohm over the corners. With 10 kohm the core's offset at code 16 reads
0.23 to 0.36 mV (0.23 to 0.29 mV with 4 kohm) and its gain 0.9983 to 1.0001 (build/core_rcol on
4169ab3), so both rows still hold. We have not traced which part of the offset moved.

### The cal bench's pedestal read too early

The cal bench's ped_mv took its tracking level 90 ns after the coarse mean and the swap changed at
E24. At tt that level was still recovering from a kick of about 5 mV, so ped_mv read about
0.55 mV against 0.27 mV from the core deck. The bench now lets both holds track again after the
droop window and takes the tracking level at the final code 490 ns later, so ped_mv is the held
level in a row's order less the settled tracking level at the same code. It now reads 0.19 to 0.46 mV
over the 100 samples of the same run, and 0.32 mV at tt without mismatch.

## Trim logic through the stock OpenROAD flow
We take rtl/trim_sar.sv through OpenROAD-flow-scripts with the ihp-sg13g2 platform, from synthesis
to a routed and filled block, by `make flow` or the flow bench (flow/run.sh). The flow repairs at
both Liberty corners together (sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C)
with a hold margin of 0.1 ns. The script then times the final netlist with OpenSTA, one session a
corner with that corner's Liberty alone, the committed SDC (clk at 100 ns, 30 ns port budgets,
inputs held from 0 ns, 5 % early and late derate on cells and nets) and the flow's OpenRCX SPEF.

Results (flow bench, `signoff sim ... flow --corner tt`, routed layout with extracted parasitics):

| figure | value |
|---|---|
| violations (detailed-route DRC plus antenna nets) | 0 |
| setup_slow_ns | 67.432 |
| hold_slow_ns | 0.383 |
| setup_fast_ns | 68.822 |
| hold_fast_ns | 0.131 |
| cells after synthesis | 185 (29 flip-flops), 2,825 um² |
| placed cells | 215, plus 1,699 fillers |
| die | 132.04 x 132.04 um, 34 % of the core used |
| run time | 87 s for the flow, under a second for both timing sessions |

Because rst_n and dec may change right at the clock edge, the flow puts a delay gate
(sg13g2_dlygate4sd3_1) on each, and the worst hold check at the fast corner is then rst_n's
removal at cal_done. The worst setup check at the slow corner is rst_n's recovery at step[4],
which takes 1.6 ns beyond its 30 ns budget, so the logic is far from the 100 ns period.

Note that the SPEF is OpenRCX's nominal extraction at both corners, because the platform has no
corner rules. The flow's own finish report, with both corners in one session, gives 67.432 ns
setup and 0.129 ns hold, within 2 ps of ours. To see what corner parasitics would move, we
scaled the extracted R and C once by 1.15 and by 0.85 (OpenRCX adjust_rc on the final design,
outside the bench). The slow corner's setup slack went to 67.394 ns with the larger RC, and the
fast corner's hold slack to 0.130 ns with the smaller, so nominal parasitics serve here.

Fillers (sg13g2_fill_1 and sg13g2_fill_2) are placed before detailed routing, so the router's DRC
covers them. We leave the platform's decaps out of the list. A run with them (609 fillers and
decaps) also routed with no violation, and only the GatPoly density item of the minimal deck
(below) went away, so either list serves this block.

### Figures not read by signoff
The first script printed flow.violations and the other figures with the bench's name in front,
and signoff judged none of them. Cause: a bench prints bare names, and signoff adds the bench's
name itself. Fix: the script prints violations, setup_slow_ns and so on.

### More cells than planned
Synthesis gave 203 cells at the default speed mapping, against the 60 to 120 that we had
expected. Cause: the 7-bit sum with its limit at 63, the step decoding and the code update take
about 150 gates beside the 29 flip-flops. Fix: ABC's area mapping (ABC_AREA) brings this down to
185, with 67 ns of setup slack to spare. The rest follows from the logic as written.

### Unannotated drivers in the timing sessions
OpenSTA reported three drivers without parasitics. Cause: the clock tree's dummy loads
(clkload0 to clkload2) have open outputs, so the SPEF has no net for them. Fix: the timing
script fails on any unannotated driver that has a net, and lets open outputs pass. A SPEF with
one signal net removed was tried, and the session stopped as it should.

### KLayout's minimal deck on the block
`make drc` of the stock flow (not part of the bench) runs the platform's sg13g2_minimal deck on
the final GDS in about 6 s. It flags 13 items, one for each global density rule (Activ, GatPoly
and Metal1 to Metal5, with their fill rules), each over the whole 132 um block. They are
chip-level density limits, which the chip's own fill must meet. No spacing, width or enclosure
rule fails, and these items are not counted in the violations figure.

## Column model and its bench
The model bench (`signoff sim signoff/alertcolumn.toml model`, benches/model.tcl) gives
model/column_model.sv its parameters at the run's corner from three block decks, then reads the
cg bench's rows (two calibration slots, a discarded dark row, a dark row and a 2,000 e- row) both
through the model in Icarus and through the whole column in ngspice:

- The pixel deck puts the pixel on col_load with the readout core and the 2 pF line as its load.
  2,000 e- put on fd with tx low give C_FD_F and A_PIX (col over fd). The same charge moved from
  pg through the transfer gate, less a dark transfer just before it, gives ETA_TX. A 16,000 e-
  charge on fd with shs tracking gives SLEW_V_PER_US (20 to 80 % of the step at out_s) and TAU_NS
  (its tail from 40 to 10 mV above the final level).
- The core deck drives the extracted core through 12 kohm (the pixel follower's 1/gm) and the
  2 pF line at the pixel's reset level of col, with a dark row and a row that carries the 2,000 e-
  step. It gives A_CORE (out_r - out_s over col, through the holds and followers), V_DARK_V and
  the offset at code 16. Operating points at codes 0, 15, 16, 16 with th, and 31 give STEP_MV (the
  mean over both halves), HALF_MV and CARRY_MV.
- NOISE_E is the noise bench's estimate at the same corner, from that bench's own deck. It is
  written to the parameter file and left out of the gain's rows.

Results of the model bench in the signoff run of f07c253, readout core extracted, every other
block from its schematic:

| corner | C_FD_F (fF) | ETA_TX | A_PIX | A_CORE | TAU_NS | SLEW (V/us) | STEP_MV | HALF_MV | CG model (uV/e-) | CG transistors (uV/e-) | cg_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.786 | 0.9925 | 0.8311 | 0.9909 | 53.0 | 3.73 | 1.158 | 0.534 | 34.58 | 34.90 | 0.94 |
| slow_cold | 3.995 | 0.9953 | 0.8233 | 0.9911 | 46.5 | 3.87 | 1.154 | 0.503 | 32.57 | 32.83 | 0.81 |
| slow_hot | 4.037 | 0.9901 | 0.8141 | 0.9903 | 65.3 | 2.83 | 1.146 | 0.547 | 31.61 | 31.95 | 1.06 |
| fast_hot | 3.576 | 0.9871 | 0.8377 | 0.9899 | 57.1 | 3.82 | 1.076 | 0.515 | 36.64 | 37.04 | 1.07 |
| cross_cold | 3.742 | 0.9957 | 0.8367 | 0.9906 | 44.2 | 4.42 | 1.182 | 0.515 | 35.32 | 35.67 | 0.96 |

CARRY_MV is -0.004 to -0.010 mV without mismatch. NOISE_E, an estimate, reads 6.92, 5.91, 7.90,
7.83 and 5.80 e- rms in the order of the table. The whole column's figure at tt is the cg bench's
own (34.90 uV/e-).

The model reads about 1 % below the transistors at every corner; before pg was held it read 0.06
to 0.44 % from them (signoff run of b70bfc8), because ETA_TX then took in the charge that the
free pg kept. Three parts of the gap were read at tt (signoff run of f07c253):
- ETA_TX is measured on 2,000 e- less a dark transfer, and a dark transfer now moves a little
  more charge to fd (1.82 mV of fd) than a lit one carries beyond its signal, so ETA_TX reads
  about 0.75 % low. The cg bench's gain is read the same way, (c2k - c0) / 2,000 e-; its fd falls
  42.0 to 42.2 uV per electron between its lit rows, while 2,000 e- put on fd give 42.3 uV.
- The cg bench's signal hold hs moves 0.834 to 0.836 times as much as fd between its rows, while
  the pixel deck's A_PIX (col over fd for 2,000 e- put on fd) is 0.831, 0.3 to 0.6 % lower.
- The cg bench's CDS changes 1.0007 times as much as hs between the 2,000 and 6,500 e- rows,
  while the core deck's A_CORE is 0.9909, 1 % lower.
The last two lie between the block decks and the blocks in the column, and were not traced
further.

### The model in the second release

The first model's gain was compared on the same 2,000 e- transfer at which ETA_TX was taken, so
it matched there by construction and read -1.1 to -1.9 % along the transfer curve. It also added
the core's held dark offset to out_r and out_s whether the holds tracked or held, so its
calibration nulled a pedestal that the transistors cannot, and its residual record read a median
of 0.19 mV against 0.68 mV on the same samples on transistors. Now:

- The gain is compared as a least-squares slope over the linearity bench's rows within 500 mV,
  on the model and on the whole column. ETA_TX is still taken at 2,000 e-, which is none of those
  rows, and the bench refuses a range row at that signal.
- The core deck holds the samples in a row's order and gives the tracking offset and each hold's
  pedestal apart (PED_R_MV, PED_S_MV), and the extra share of a step when the code moves while hr
  holds (K_HOLD).
- T_DEC_NS comes from a decision deck at the run's corner, and the core deck's column source
  resistance (R_COL) from the pixel deck, in place of a fixed 12 kohm.
- TX_DARK_MV carries fd's drop from tx's own injection in every transfer. Without it the model's
  dark row read 0.26 mV against 1.73 mV on the transistors, because the pixel deck's dark transfer
  (fd falls 1.82 mV) was only taken out of ETA_TX.

Model bench in the sign-off run (build/final, readout core extracted, other blocks schematic with wire
estimates):

| corner | C_FD_F (fF) | ETA_TX | PED_R_MV | PED_S_MV | K_HOLD | T_DEC_NS | R_COL (kohm) | CG model (uV/e-) | CG transistors (uV/e-) | cg_err_pct | dark row, model/transistors (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.186 | 0.9924 | 0.239 | -0.030 | 0.110 | 6.46 | 10.00 | 31.55 | 31.87 | 1.02 | 1.63 / 1.59 |
| slow_cold | 4.395 | 0.9952 | -0.187 | -0.388 | 0.100 | 5.99 | 8.42 | 29.84 | 30.08 | 0.79 | 1.41 / 1.40 |
| slow_hot | 4.438 | 0.9902 | -0.346 | -0.545 | 0.099 | 7.30 | 11.92 | 28.96 | 29.40 | 1.48 | 1.49 / 1.38 |
| fast_hot | 3.977 | 0.9871 | 0.963 | 0.598 | 0.124 | 7.91 | 11.24 | 33.28 | 33.87 | 1.73 | 1.88 / 1.78 |
| cross_cold | 4.143 | 0.9959 | 0.753 | 0.450 | 0.114 | 5.96 | 8.32 | 32.23 | 32.47 | 0.76 | 1.59 / 1.55 |

The decision deck first stopped the model bench, because ngspice rejects an expression inside
`meas ... find`. It now measures a named difference vector, and a test checks that this log line
voids a run.

### Complete transfer put the model 5.5 % high at slow_hot
The first cut of the model took the transfer as complete. With ETA_TX set to 1 and every other
parameter from the runs above, the model reads 35.15, 32.94, 32.23, 37.49 and 35.71 uV/e- (tt,
slow_cold, slow_hot, fast_hot, cross_cold), which is 4.0, 3.1, 5.5, 4.5 and 1.6 % above the
transistors. Slow_hot misses the 5 % limit.

Cause: at tt, 2,000 e- moved through the transfer gate lower fd by 82.3 mV (after the dark
transfer's 0.5 mV), while the same charge put on fd with tx low lowers it by 85.4 mV. About 3.6 %
of the charge (70 e-) has not reached fd when the signal is sampled, and stays on the pg side of
the transfer gate. The share moves with the corner, from 0.952 at slow_hot to 0.984 at
cross_cold.

Fix: the pixel deck measures that share as ETA_TX, and the model moves ETA_TX of the photogate's
charge onto fd at each transfer. The gain's rows then agreed within 0.5 % at every corner. With pg
held between transfers (see "The signal sample keeps moving after tx closes") the share reads
0.987 to 0.996.

### The model's circuit fault
The first candidate was the transfer gate's pg-side junction left to the kit. We ran it on a
scratch copy at tt. The model follows it, because the pixel deck's transfer sees the same loss:
ETA_TX falls to 0.936, the model reads 32.58 uV/e- and the transistors 32.63 uV/e- (0.13 %). It
is a change of the pixel that the model describes correctly, so it cannot stand as the model's
fault.

The fault is a slip that only shows when the blocks are joined: the column line's capacitor in
cells/column.sp drawn 365.1 um long instead of 36.51 um (tests/faults/line_cap_slip.patch), which
makes the line 20 pF. col has not settled when shs opens. On a scratch copy at tt the model reads
33.89 uV/e- (its pixel deck carries the line at 2 pF) and the transistors 19.16 uV/e-, so
cg_err_pct is 76.9. The transistors' figure is still above the conversion-gain row's 15 uV/e-,
so that row alone would not catch the slip at tt.

## Logic bench around the model
The logic bench (benches/logic_bench.sv, command bench `logic`) runs rtl/trim_sar.sv in Icarus with
model/column_model.sv as its column and comparator. Eight lanes run side by side, each with its
own logic, column, clock and row driver:

| lane | step (mV) | half cell (mV) | carry (mV) | PED_R, PED_S (mV) | K_HOLD | dec after cmp_clk (ns) |
|---|---|---|---|---|---|---|
| 0 | 1.20 | 0.60 | 0 | 0, 0 | 0 | 5 |
| 1 | 1.08 | 0.54 | +0.22 | 0.55, 0.10 | 0.09 | 5 |
| 2 | 1.35 | 0.68 | -0.25 | -0.30, 0.85 | 0.11 | 5 |
| 3 | 1.16 | 0.52 | -0.12 | 0.20, -0.35 | 0.10 | 20 |
| 4 | 1.30 | 0.71 | +0.15 | -0.80, 0.40 | 0.12 | 40 |
| 5 | 1.12 | 0.60 | +0.30 | 0.60, 0 | 0.08 | 5 |
| 6 | 1.20 | 0.60 | +0.66 | 0.30, 0.30 | 0.10 | 5 |
| 7 | 1.20 | 0.60 | -0.66 | -1.60, 0 | 0.10 | 5 |

The steps cover what the transistors give (1.04 to 1.30 mV at codes 0, 16 and 31 in the
trim_step bench at tt, core extracted). Lanes 6 and 7 carry 0.55 step either way, 3 sigma of the
carry that the DAC units' mismatch gives (see "Residual offset on the model"). The pedestal
differences run from -1.33 to +0.54 steps, and the held step is 8 to 12 % larger than a row's.

Each lane's column is sampled as a row samples it. The row driver holds shs at E25, shr 50 ns
later, tracks shs again after 20 ns and holds it 550 ns after shr. It tracks shr again 50 ns after
E40 and reads the residual in the same order after cal_done. The driver counts edges from the
logic's own step counter, so a release near an edge cannot put the two a clock apart.

Each lane runs 262 cases: sweeps of the column offset from -26 to +26 mV against nine comparator
offsets, offsets beyond the range, unequal pairs in both orders, trials decided 2 uV either side
of their threshold, seeded Gaussian offsets, resets and stopped clocks at edges through the coarse
and the fine phase, and releases of rst_n near a clock edge.

The expected trim does not follow the logic's averaging. A second model in each lane reads every
one of the 64 trims in a row's order, and the trim with the least residual is the best one. A case
fails on any of these:

- a residual above half a step, plus the carry, the half cell's error and K/(1 + K) of what a row
  reads at the coarse mean
- for a run at a range end (trims 2 and 63), a residual above what that end leaves plus half of
  what its comparison still sees past it
- c1, c2 or f1 other than the second model's own decisions
- cal_done rising anywhere but at E42, or cmp_clk or swap high at other than 14 edges
- the reset state missing after rst_n falls, or an x or z output after reset
- in the clocks after cal_done, trim moving or cmp_clk or swap rising while dec runs at random

The bound is not loose. Without a range end the largest residual is 0.862 mV, 86 % of its bound,
and at a range end the worst case is at 97 %. With the committed logic the bench runs 2,096 cases
with no failure (signoff sim logic, tt). Its hand-worked cases are in tests/cases/logic_expect_tb.sv.

Slips tried on scratch copies of the RTL (not kept), with the cases that fail of 2,096:

| slip | failed |
|---|---|
| the final clamp off by one (tests/faults/trim_clamp_wrap.patch) | 74 |
| the fine mean half a unit low | 217 |
| fine run 2's window about c1 | 984 |
| the fine window from c - 1 | 64 |
| swap low in fine run 2 | 2,096 |
| the fine phase 2 clocks early | 2,096 |
| the coarse mean half a unit high | 0, because the fine phase corrects it |

The reset test (benches/reset_test.sv, command bench `reset`) starts two copies of the logic with
every register and input unknown and samples each output bit at every change and 1 ns after every
clock edge. It also asserts a reset 37 ns after E37, in fine run 2. The outputs must be at their
reset levels 0.5 ns later, and the calibration after it must end at E42 with the first trim
(restart_misses, 0). It counts 0 unknown bits in 779 samples (signoff sim reset, tt). On scratch
copies, cmp_clk left out of the reset and swap reset high are both caught, and
tests/test_logic_bench.sh keeps those cases.

The previous bench took its expected trim as c1 + c2 + 2, as the RTL does, and allowed a full
step, so the same slip written in both went unseen.

### Figure names of the command benches
The first logic bench printed `logic.cases = 1512`. signoff adds the bench's name itself and
read no value from it ("no line 'cases = number' was printed"). The benches now print `cases`,
`failures` and `unknown`, which the rows read as logic.cases, logic.failures and reset.unknown.

### A reset pulse that never came
The first bench applied each event after the edge it names, so the reset pulse meant to come
between rst_n rising and E0 was never applied, and its case ran as a plain calibration and passed.
The event is now applied before the bench waits for the next edge, and a case whose event never
comes fails.

## Residual offset on the model (make logic-residual)
`make logic-residual` runs 20,000 calibrations of the logic on the column model, with the row
lines of the cal bench, so the coarse search tracks, the fine phase compares held samples and the
residual is read in a row's order after cal_done (doc/logic_residual.md). The column and comparator
offsets are Gaussian with the sigmas of 20 cal bench samples at tt, and each group of 500 draws its
own step, carry and hold pedestal. The pedestal's mean (+0.271 mV on out_r - out_s) and the held
step's extra share (K_HOLD 0.110) come from the model bench's core deck at tt. None of the 20,000
leaves more than 1.5 mV. The median is 0.176 mV, the 99th percentile 0.584 mV and the largest
0.846 mV. The same 20 samples on transistors leave a median of 0.281 mV.

Run on each transistor sample's own offsets (make model-samples), the model gives a median of
0.275 mV with the core deck's pedestal against 0.281 mV on transistors (20 samples at tt, readout
core extracted, before the wire loads), and the final trims agree on 16 of the 20. On the 60
samples of make residual-long at cross_cold, with the wire loads, it gives 0.224 mV with each
sample's pedestal and 0.202 mV with the core deck's, against 0.233 mV on transistors, and the
trims agree on 37 of the 60. Before the model held its pedestal
apart from the tracking offset, its median was 0.19 mV against 0.68 mV on transistors. The model
still has one mean step and no per-code DAC mismatch, so its record bounds the logic's rounding
more than the column's residual.

No bench measures the carry from code 15 to 16, so the record draws it per group (40 values) with
a sigma taken by hand. The kit's mismatch parameters for sg13_hv_nmos are delvto 7 mV um and
factuo 0.5 % um over the root of the area, and 3 nm on W and L. A DAC unit (0.5/5.6 um) has
gm/Id = 7.6 /V at 0.22 uA (operating point of one unit alone, tt, a scratch deck not kept), so
each unit's current varies by 3.3 % rms. Code 16 is 16 units against 15 for code 15, so the
carry's sigma is the root of 31 times that, 0.18 step. That is 0.55 step at 3 sigma, against the
DAC's budget of 0.2 step. The record still finds no residual over 1.5 mV with it (largest
1.06 mV), but the trim DAC's own benches should measure it.

## Wire load estimates on the schematic blocks

The pixel, col_load, the comparator, the level shifters and the return inverter are still
schematics, and the wires between the blocks are not drawn. We put a plain capacitor on each of
their nets, at 0.2 fF/um of Metal1 or Metal2: about 0.085 fF/um to substrate at least width from the
kit's Magic extraction rules, plus about 0.11 fF/um to a neighbour at twice the least spacing. Each
capacitor carries the floorplan length that it assumes.

| Net | Block | Length | Load |
|---|---|---|---|
| fd | pixel | 2 um | 0.4 fF |
| sf, col | pixel | 1 um, 2 um | 0.2 fF, 0.4 fF |
| vbn, nl | col_load | 40 um | 8 fF |
| vbc, nt | col_load | 30 um | 6 fF |
| inp, inn | comparator | 10 um | 2 fF |
| pos, neg, pa, pb | comparator | 15 um | 3 fF |
| clk | comparator | 30 um | 6 fF |
| a, b, out, out_b | level shifter | 5 um | 1 fF |
| col, vrd, vbc, vbp | column | 60 um | 12 fF |
| vbn | column | 100 um | 20 fF |
| out_r, out_s | column | 40 um | 8 fF |
| shr, shs, th, t0 to t4 | column | 50 um | 10 fF |

The floorplan below the array is, top down: col_load, the readout core, the comparator with its
level shifters and return inverter, then the logic's pins. The drawn core's own wires come from its
extraction and are not counted again.

What the loads moved, at tt (schematic blocks, core extracted, sign-off run of 97bde43 in
build/full_w):

- fd's 0.4 fF lowers the conversion gain from 34.9 to 31.6 uV/e- (cg bench), and the read noise
  rises to 7.49 e- rms (noise bench, limit 12 e-; the 7 e- goal is missed).
- The signal sample's settling error at slow_hot is 0.33 mV (settle bench), against 0.42 mV before.
  We have not traced which load moved it.

### Fault patches after the wire loads

The first sign-off run with the wire loads (build/full_w) could not apply fd_cap_typo and
line_cap_slip, because their context still ended at `.ends`, and the faults check failed. The
patches were made again against the cells with their wire estimates. The slips they plant are
unchanged.

## Bench photogate's hold charge

The bench photogate's hold ties pg to its empty level between transfers, so it puts charge back
into pg after every row, and that charge reaches fd with the next transfer. The column bench now
integrates the hold's current over each read row and prints it in electrons (put back into pg is
positive). It splits the dark level into the hold's refill (the dark row's charge times the gain
from the dark row to the 10k row, taken on the charge each delivered) and the transfer gate's own
injection (the pulsed dark row less the notx row, less the refill).

Two project rows bound it. The largest charge in any row must stay under 50 e-, which is under
0.5 % of the 10,000 e- row and under 2 mV of the bench's dark level at up to 40 uV/e-. The dark row
less the 10k row must stay within 25 e- (1 mV at 40 uV/e-, the bench's lag bound), or the refill
reads as a row-dependent offset that the lag and ratio checks cannot tell from the column's own.

At fast_hot the dark row less the 10k row is 25.8 e- against the 25 e- bound (0.86 mV at 33.3
uV/e-), so that row misses and stands in signoff/pending (sign-off run build/final on 8566930). The
largest charge in any row is 37.7 e-, inside its 50 e-. The hold is part of the bench, not of the
column, and the datasheet gives its charge per row at every corner.

## Device voltages

The device-voltage bench runs the column bench's calibration and rows with every node saved. Its
script rebuilds the flattened netlist from the run's deck, resolves each MOSFET's drain, gate,
source and body, reads each card's limits from the kit, and lets ngspice compute each node pair's
largest difference. A device whose terminals cannot be resolved stops the script.

136 of the 352 MOSFETs are over a card limit at some corner (make device-voltages, five corners,
with the wire loads). Most are over only on the 1.6 V junction limit, which every hv device with
a node at vdd over a grounded body exceeds. The sg13_hv cards give VDB and VSB the same 1.6 V as
the sg13_lv cards, which looks like a card error for a 3.3 V device, but the table follows the
cards as written. The terminal stress comes mostly from nodes that swing beyond the rails: the
level shifters' internal nodes (up to about half a volt beyond the rails, read on the bench's
run before the wire loads), the comparator's oa and q.
Reducing it is left for the drawn comparator.

## Drawn pixel

The pixel is drawn in two parts. The transfer gate stays a schematic cell of its own
(cells/pixel_tg.sp), and layout/pixel.tcl draws the rest (cells/pixel_sense.sp): the reset pmos in
its own n-well and ring, the follower, the row select as four fingers and fd's capacitor, in the
top strip of the 20 um pixel, with the area below kept free for the photogate and the transfer
gate. fd's port is a Metal2 pad on the reset drain, where the transfer gate's drain is joined.

- We kept the transfer gate schematic because the kit cannot draw the photogate that abuts it, and
  any n+ drawn toward pg gives pg a junction again (0.09 to 0.12 fF for the least stub, about half
  of what showed as 0.94 mV of lag). The schematic gate has no junction on pg and the fd side of
  one finger, as before, so the bench photogate's hold charge is what it was (37.6 e- largest, at
  fast_hot, sign-off run on c0affe7).
- The same script draws the large-fd pixel's sense cell, which adds a MIM. It reads the MIM's side
  from the cell's netlist, so the netlist is the one place where that size is set.

### fd's capacitance once drawn

The first drawing used the kit's least MIM on fd, as the schematic did. Extracted, fd carried
about 2 fF of wire, plate fringe and contact heads against the schematic's 0.4 fF estimate, so
C_T was 5.50 fF at tt against about 4.2 fF, the column's gain 24.3 uV/e- and the read noise 9.43 e-.
Its full well (about 20,500 e-, 500 mV over 24.3 uV/e-, an estimate) sat at the 20,000 e- of the
large-fd pixel, so the two modes would have been the same. The attempts, each read on the fd-gain bench at tt, extracted:

| Attempt | Change | Wire on fd | fd gain | C_T |
|---|---|---|---|---|
| 0 | least MIM, fd on its top plate with a TopMetal1 strap | 2.04 fF | 29.13 uV/e- | 5.50 fF |
| 1 to 3 | fd on the MIM's Metal5 plate and vss on its TopMetal1, away from the row lines, no port stub | 1.67 fF | 31.19 uV/e- | 5.14 fF |
| 4 to 6 | follower gate without a via of its own, stack on the reset drain, one Metal1 run | 1.54 fF | 31.80 uV/e- | 5.04 fF |
| 7 | no MIM | 0.80 fF | 74.69 uV/e- | 2.15 fF |
| 8 | an hv nmos gate of 0.5 by 0.5 um on fd, source, drain and body on vss | | 42.27 uV/e- | 3.79 fF |

What is left with the MIM is its own plate and fringe (about 0.5 fF, fixed by TopMetal1's 1.64 um
least width), the Metal5 stack (0.27 fF) and the follower's gate contact head (0.34 fF), so the
least MIM cannot give less than about 4.9 fF. With no capacitor at all the gain is 62 uV/e- at the
column, which the review of the revised plan found puts col at 0.58 V after a 10k e- row at
slow_cold (R-11), and which takes the bench's dark level past its 3 mV
at fast_hot (5.1 mV, column bench, pixel drawn without a capacitor and extracted). The nmos gate lies
between the two. fd stays 2 V or more above its threshold, where the gate's capacitance moves by
about 1 % between 2.2 and 3.3 V (0.7/0.6 um device, tt), so the chain's nonlinearity stays at
0.06 % (linearity bench, tt). At tt the column then reads 35.3 uV/e- and 6.82 e- of read noise
(sign-off run on c0affe7), and the settle bench's step is set to 14,200 e- for 500 mV at tt.

### Layout failures in the pixel

- A 1.14 um MIM is 1.2996 um², under the least MIM area of 1.30 um² (MIM.f). The base's MIM was
  first made 1.15 um, before the base lost its MIM.
- The kit's Magic MIM generator refuses sides under 2 um and insets its contact by 0.2 um, which
  leaves no TopVia1 cut under about 1.6 um, so the top plate floated (MIM.h, and LVS showed it
  open). The script paints the MIM itself with the contact over the whole plate.
- Plain 0.26 um vias broke the metals' end enclosure and least area (M*.c1, V*.c1, M*.d). Each
  via carries 0.4 um pads on both metals.
- Without its lower gate contact the reset pmos's pSD no longer enclosed the gate (pSD.i), so the
  contact stays. The well's first via put its Metal2 riser over rst_b's, a short, and was moved.
- Centred on the reset drain, fd's pad came 0.1 um from the reset gate's Metal2 (M2.b); it sits
  0.15 um to the right.
- The nmos capacitor's generated Metal2 islands were under the least Metal2 area (M2.d); it is
  generated without vias and joined on Metal1.

### The follower's operating point in the noise bench

The noise budget reads the follower's gm, Cgs and Cgd. Extraction renames the drawn devices, so
the noise bench reads them on a copy of the follower's device held at the drawn follower's own
terminal voltages, and stops if the copy's current differs from the column load's by more than
1 %. That holds in nominal runs, which are the only runs of the noise bench.

## Pixel with the larger floating diffusion

The large-fd pixel has the base's devices without its nmos capacitor and a MIM on fd instead, sized
for a full well of 20,000 e- at tt with about 3 % spare on its extracted layout. Its configuration
(signoff/alertcolumn_large_fd.toml) selects it with large_fd = 1 in every corner's parameters,
which cells/column.sp reads, and runs only the rows that depend on the pixel.

- The first size (1.46 um) came from the schematic and gave 23,748 e- and 10.77 e- of noise once
  extracted, because the drawn plate and stack add about 1 fF. The MIM is now 1.28 um (20,688 e- and
  9.49 e- at tt, sign-off run on c0affe7). A 1.6 um MIM, 1.4 times the planned base, read 12.11 e-
  at slow_hot on the schematic, over the limit.
- The full well is lowest at fast_hot (19,518 e-), where the MIM sits at its low corner and the
  gain is highest. A 1.31 um MIM would bring it to 19,954 e-, at 11.07 e- of noise at slow_hot. We
  keep the noise margin, so the corners' row holds 19,000 e- and 20,000 e- is a row at tt.
- The benches pick the large-fd pixel's own rows (settle, linearity, full well and the model's
  range) with .if on large_fd. A .param inside .if and .else is not conditional in ngspice (the
  last definition wins), so the benches use a conditional expression in .csparam instead.

## Drawn comparator

layout/comparator.tcl draws the comparator from the kit's generators in rows: the bias and tails,
the preamplifier pair as a common-centroid quad in two rows (each side two 12/2 halves, dummies on
vss), the latch nmos and pmos with the precharge mirrored about the centre line, the swap switches
so that each state is its own mirror, then the bias mirrors, buffers, SR latch and the thin-oxide
cal_done inverter. The load bars (each load two 48 um rppd bars in series, dummy bars shorted at
both ends) sit above the rows with the two 100 fF MIMs on either side. Each channel's Metal3 tracks
take an order written in the script, with every pair between static lines.

Its own row is the worst offset in either swap state with nominal devices, which is the layout's
systematic offset: 0.12 to 0.75 mV over the five corners against a bound of 1.0 mV
(signoff/comparator.toml, run on c0affe7). A slip behind the swap moves both states alike, which their difference
cannot show.

Failures met while drawing it:

- The thin-oxide devices' generated Metal2 came 0.1 um from their gate pads (M2.b). They are
  generated without source and drain vias, with one via at each contact's middle.
- A shifted exit pad sat 0.03 um from the ring tie on Metal2. Magic gave cal_b an infinite
  coupling to vdd_lo and its netlist writer looped. The exit was redrawn as above.
- The latch went the same way for any input within 5 mV, because clk's track ran beside ob (5.2 fF
  against 0.4 fF on oa). The tracks were reordered, with supplies between clk and the latch nodes.
  The planted layout fault of the comparator's configuration is this slip.
- The two swap states differed by 0.29 mV, because clk's track in one channel faced inn's in the
  next. Every channel that faces the clock or the inputs now ends in a supply track (0.019 mV).
- The common offset grew to 2.6 mV with pa's track next to ps. The quad channels take the order
  pa, ps, pb, vss, and xa and xb have supplies on both sides (0.75 mV).
- The residual after calibration was 1.29 mV nominal, because vbn's track lay beside cal_b's
  (3.2 fF) and cal_b's step at cal_done moved vbn by about 4 mV while the holds were still to
  open. A vss track now runs between them (0.04 to 0.22 mV in two samples at tt, cal bench).

With the drawn comparator the model bench's decision deck, which timed the comparator one step
either side of the balance, saw no decision within its clock at slow_hot and fast_hot, so the
model's gain was not measured there (sign-off run on c0affe7). The comparator's own offset (up to
0.75 mV) and its slower latch left too little overdrive. The deck now runs two steps either side,
and the model's gain is 0.92 to 1.60 % off the transistors' at the five corners (model bench,
build/model_fix and the sign-off run). The decision delay it reads is 24.9 ns at tt, against
6.5 ns with the schematic comparator.

The comparator is about 90 by 217 um, set by its track channels. It is not yet fitted to a column
pitch, which comes with the core as a strip.

## Settling in a row's order

Failure: the settle bench read 0.4987 mV at slow_hot, but the chip reads worse. Read as a row
reads it (two dark rows first, the charge set for a 500 mV step at the signal hold at that
corner), the column was 0.55 mV from its final value 400 ns after tx closed with the charge 8 ns
after tx's rise and 0.70 mV with it 40 ns after, tx still fully high (slow_hot, pixel sense cell
and core extracted). The bench had passed because three of its conditions each moved the figure
the kind way: 14,200 e- is 500 mV at tt but about 492 mV at slow_hot, its row came straight after
reset rather than after other rows, and its charge came at the earliest point of the window.

Bench: the settle bench now reads the measured row after the calibration slots and two dark rows
in the row's order, scales the charge to a 500 mV step at each corner from a first run, and reads
the row twice, with the charge 8 ns and 40 ns after tx rises. The specification's row takes the
worse; each arrival and the step (498 to 502 mV) are rows of their own in both column
configurations.

Cause: after the step col settles with one pole, about 65 ns at slow_hot. col carries the 2 pF
line and the tracking 1 pF hold, and the 1/0.8 um follower ran at 0.64 V of overdrive, gm 71 uS
and gmb 15 uS at 25 uA. fd floats, so it follows col through the follower's Cgs (2.0 fF): fd
moved 0.39 of hs's motion after tx closed, which leaves the follower about 0.6 of its gm (R-9).
tx's own fall lowers fd by about 0.1 V as it closes, so col still had about 180 mV to go then.

Attempts on copies of the settle bench at slow_hot (pixel sense cell and core extracted; mV from
the final value 400 ns after tx closes):

| Change | charge early | charge late | also |
|---|---|---|---|
| none (1/0.8 um follower, 20 load units) | 0.55 | 0.70 | cascode 117 mV from triode at col's lowest |
| 22 load units (27.5 uA) | 0.48 | 0.59 | cascode 93 mV |
| 24 load units (30 uA) | 0.45 | 0.53 | cascode 69 mV |
| follower 1.5/0.8 um | 0.27 | 0.34 | 15,770 e- for 500 mV: gain 9 % lower |
| follower 1/0.7 um | 0.33 | 0.41 | |
| follower 1/0.6 um | 0.20 | 0.23 | 13,350 e- for 500 mV: gain 7 % higher |
| follower 1/0.5 um | 0.12 | 0.13 | 12,810 e- for 500 mV |

More load current buys little (gm goes as its square root) and takes the cascode toward triode, as
it did in the first release. A wider follower adds gate capacitance that fd gives back. A shorter
gate raises gm at the same current and lowers Cgs, so it acts on both. 0.7 um leaves too little
room at slow_hot, and 0.5 um raises the gain further than the settling needs.

Fix: the base pixel's follower at 1/0.6 um, in the schematic and the drawn cell (layout/pixel.tcl
reads the length from the netlist). The large-fd pixel keeps 1/0.8 um: it settles within 0.33 mV
at slow_hot with the charge late (signoff sim, build/s18_lfd5), and a higher gain would take its
full well below 20,000 e-. The noise bench's copy of the follower follows the variant.

In the sign-off run on d53d4b3 (core, pixel sense cell and comparator extracted) the settle bench
reads 0.098 to 0.198 mV with the charge early and 0.103 to 0.235 mV with it late, steps of 500.06 to
500.29 mV. The gain rose from 34.3 to 36.2 uV/e- to 37.3 to 39.1 uV/e- (C_T 3.52 fF at tt, noise
bench, against 3.79 fF), the read noise fell from 5.54 to 8.13 e- to 5.00 to 7.00 e- (6.00 e- at
tt), the nonlinearity rose from at most 0.10 % to at most 0.16 % (fast_hot), and the model's gain
error is at most 1.84 %. The power (352.7 uW) and the residual (0.91 mV worst, slow_hot sample 14)
did not move. In the first release a 1/0.6 um follower was turned down because the 10k/5k ratio
read 2.036 at fast_hot; with pg now held between transfers it reads 1.998 to 2.002 at the five
corners.

## Fault patches in the second release

The base pixel's capacitor slip (its MIM drawn ten times too long) went with the MIM. The main
configuration's circuit fault aimed at a short bench is now a slip in the reset rail's first
resistor (47 um for 470 um), which the power row catches (681 uW at tt against 450 uW). The pixel's
configuration plants fd's port drawn as a wide Metal2 stub, which LVS cannot see and the fd-gain row
catches, the comparator's a MIM drawn larger (LVS) and the clock track beside ob (its offset row),
and the large-fd configuration the MIM left at 1.15 um (its full-well row).
