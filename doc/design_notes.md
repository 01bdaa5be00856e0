# Design notes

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

The committed pixel keeps the transfer gate at 0.6/1.6 um with the pg junction near zero, and the
settling row stays open.

The column's own settling at slow_hot (0.48 mV) leaves little room once the drift is gone. Two
ways to more room were measured and not taken (settle bench at slow_hot, column bench at tt and
fast_hot):
- 24 load units (30 uA): column_err_mv 0.40, but the cascode keeps only 69 mV at col's lowest.
- Follower at 1/0.6 um: column_err_mv 0.29, 37.6 uV/e- at tt, lag -0.60 mV, but the 10k/5k ratio
  reads 2.036 at fast_hot, 4 thousandths from its bound.

### Lag
The same drain sets the lag. After the 10,000 e- row pg starts the next window lower, ends it
holding more charge, and the dark row after it reads less. Before the reset rail followed the
supply, the column bench read -0.98 mV at fast_hot, within 0.02 mV of its bound, because fd sat
only 67 mV below vdd there and the reset pmos leaked. With the present rail it reads -0.76 mV.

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

### Results of the committed cells
Schematic, one run a corner. The settle figures are from the settle bench and the others from the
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
