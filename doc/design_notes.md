# Design notes

## Drawn readout core

The core is drawn by `layout/readout_core.tcl` (`make layout`) from the kit's Magic device
generators, as one cell with the ports of `cells/readout_core.sp`. The trim DAC's 48 units sit in
four rows of twelve, the lower two rows interleaving the bits and the upper two their point
reflection, so every bit, the fixed out_s units and the half cell share one centroid. Each row
ends in a dummy unit on vss at either side. Above them
are a row for the nmos switches and inverters, a pmos row with the followers' source units in the
order r s s r r s s r, and the two followers in wells of their own. The sample capacitors are a
4 by 6 array of 250 fF units with A B B A over B A A B in the middle and a ring of dummies.

![Drawn readout core](readout_core.png)

Every row is routed the same way. Source and drain contacts drop on Metal2 to Metal3 tracks in the
channel below the row, gates rise to tracks in the channel above, and each track runs to its net's
Metal4 spine left of the rows. The hold nodes come down from the array on TopMetal1 verticals that
land on their spines.

Figures of `signoff run signoff/readout_core.toml` (extracted, capacitance only):

| Figure | tt | slow_cold | slow_hot | fast_hot | cross_cold |
|---|---|---|---|---|---|
| core.offset_mv (mV) | 0.60 | 0.53 | 0.57 | 0.68 | 0.65 |
| core.gain | 0.998 | 0.997 | 0.997 | 0.998 | 0.998 |

The same bench on the schematic reads an offset of -0.001 mV and a gain of 1.002 at tt. The
layout is 38,837 um² and carries 961 fF of wiring capacitance. DRC is clean in the kit's KLayout
deck and LVS matches. Twenty mismatch samples of the same bench at tt (`signoff sim
signoff/readout_core.toml core --corner tt --samples 20`, extracted) spread the offset from
-1.26 to 2.12 mV, with a sigma of 0.93 mV. The row in the configuration runs without mismatch.

### Hold node beside the switch complement
The first extracted run of the core bench read an offset of 8.67 mV at tt. The hr track and spine
ran next to shb_r's, 3.6 fF in all, and shb_r rises by vdd as shr falls, so hr took about
11 mV more injection than hs. We now give the switch lines the first tracks of a channel and the
hold nodes the last, each with a free track on either side, and the hold spines only static
neighbours. The offset fell to 0.64 mV.

### Signal hold beside shs's spine
Moving the hs spine to the left (its tracks had crossed the whole 140 um row to a right-hand
spine) put it 1.6 um from shs's spine over 30 um. The extraction gave 1.46 fF between hs and shs
and the offset rose to 3.89 mV at tt. The switch lines' spines now keep 4.8 um or more from both
hold spines, and the offset is 0.82 mV. The lowest track of a channel (hs in the pmos row) still
lay 2.8 um over the top track of the row below (shs), so rows now keep 4.3 um between their
channels, which brought the offset to 0.60 mV. What remains comes from each switch's own
contacts, 0.17 fF from shb_s to hr, and 7 fF more from hr to vss than from hs to vss.

### Coupling between the two holds
The first array ran each TopMetal2 strip across a whole row, over the other hold's plates, and the
two holds' TopMetal1 verticals ran side by side. The extraction gave 13.6 fF from hr to hs, and
the gain from col to out_r - out_s was 0.987 against 1.002 on the schematic. Each top plate now
rises over its own unit into the gap above or below its row, the vss vertical lies between the
two holds' verticals, and the columns are 3 um apart. That left 6.9 fF and a gain of 0.994, most
of it between neighbouring plates of the interleave. TopMetal1 lines on vss now run in every gap
of the array (3.5 um wide), and the coupling is 2.8 fF with a gain of 0.998 at tt.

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
