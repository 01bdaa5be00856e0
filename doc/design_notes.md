# Design notes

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
and agree to 0.001 mV. These are nominal devices; the effect of mismatch on the two states is
judged by the cal bench over its samples.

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

The step now stays within 1.076 to 1.193 mV over process, supply and temperature, against
0.85 to 1.55 mV before. The spread of the resistor and of the nmos threshold partly cancel,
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
both corners, so its 3 sigma is about 5.1 mV against the 6 mV that the range allows. That
estimate is coarse, since each code carries a step of rounding.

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
