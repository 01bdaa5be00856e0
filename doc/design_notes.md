# Design notes

## Drawn readout core

The core is drawn by `layout/readout_core.tcl` (`make layout`) from the kit's Magic device
generators, as one cell with the ports of `cells/readout_core.sp`. The trim DAC's 48 units sit in
four rows of twelve, the lower two rows interleaving the bits and the upper two their point
reflection, so every bit, the fixed out_s units and the half cell share one centroid. Each row
ends in a dummy unit on vss at either side. Above them are a row for the nmos switches and
inverters, a pmos row with the followers' source units in the order r s s r r s s r, and the two
followers in wells of their own. The sample capacitors are a 4 by 6 array of 250 fF units, two
rows of A B B A inside a ring of dummies.

![Drawn readout core](readout_core.png)

Every row is routed the same way. Source and drain contacts drop on Metal2 to Metal3 tracks in the
channel below the row, gates rise to tracks in the channel above, and each track runs to its net's
Metal4 spine left of the rows. Each hold collects its capacitor units on TopMetal2 in a gap
between columns and comes down on a TopMetal1 vertical to its spine. Every gap of the array has a
TopMetal1 line on vss.

Figures of `signoff run signoff/readout_core.toml` (extracted, capacitance only):

| Figure | tt | slow_cold | slow_hot | fast_hot | cross_cold |
|---|---|---|---|---|---|
| core.offset_mv (mV) | 0.20 | 0.18 | 0.23 | 0.22 | 0.23 |
| core.gain | 1.000 | 0.999 | 0.999 | 1.000 | 1.000 |

The same bench on the schematic reads an offset of -0.001 mV and a gain of 1.002 at tt. The
layout is 42,321 um² and carries 991 fF of wiring capacitance. DRC is clean in the kit's KLayout
deck and LVS matches. Twenty mismatch samples of the same bench at tt (`signoff sim
signoff/readout_core.toml core --corner tt --samples 20`, extracted) spread the offset from
-2.15 to 1.74 mV, with a sigma of 1.09 mV. The row in the configuration runs without mismatch.

The whole column was also run at tt with the extracted core in place of the schematic (a
configuration outside the repository that lists readout_core with its layout, benches cg and
column). The conversion gain is 29.14 uV/e- against 29.22 on the schematic. The column bench
still fails its lag bound there: lag 1.12 mV against 1 mV, where the schematic reads 0.69 mV (dark
-1.11 mV, ratio 2.004). This is open. The estimated wire loads of the core in `cells/column.sp`
were still in that run.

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
1.14 to 1.12 mV with the last two changes, so its remaining cause is not found yet.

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
