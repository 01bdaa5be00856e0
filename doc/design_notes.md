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
fd is 0.42, a little above the first cut's 0.38. The linearity bench spans 503 mV of CDS over
14,300 e- at tt with 0.35 % nonlinearity, and col falls to 1.15 V at its brightest row.

### Reset rail and reset lift
vrd is now vdd less 5 uA in 70 kohm of rppd. rhigh lost about a quarter of the margin at 85 C and
rppd keeps it within 2 %. The settle bench reads a lift of 196 mV at tt, 155 mV at slow_cold and
183 mV at slow_hot, so the margin is the lift plus about 0.15 V. fd resets 123 mV below vdd at tt
and 194 mV below at slow_hot (wcs, margin 377 mV).

### Column load headroom at slow_cold
The first cut's units kept Vds 0.19 V against Vdsat 0.20 V at slow_cold. The cascode bias is now
a replica of the load's cascode at its current density, with its source lifted by 5 uA in
80 kohm of rppd, so the units keep about 0.4 V at every corner. With a 90 kohm lift the units had
252 mV beyond Vdsat at slow_cold, but at slow_hot, where col falls to 0.72 V after a 517 mV step,
the 8 um cascode was 7 mV into triode. We widened the cascode to 16 um (replica 3.2 um) and went
back to 80 kohm. The settle bench at slow_hot now reads 188 mV of unit margin and 80 mV of cascode
margin.

### The signal sample keeps moving after tx closes
Failure: the settle bench reads 2.59 mV at tt and 3.04 mV at slow_hot against 0.5 mV, while the
column alone settles to 0.46 mV at slow_hot (column_err_mv, fd's own motion taken out at the chain's
gain). fd falls 1.2 to 1.3 mV/us long after tx has closed.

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
