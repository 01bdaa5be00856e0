# Alertcolumn

A self-calibrating pixel-and-column readout channel for the low-light imager of a star tracker, in
IHP SG13G2: one column, from the photogate charge to the two sampled levels (reset and signal),
with the start-up logic that nulls the column's offset by a successive-approximation trim search
run twice with the comparator's inputs swapped. Circuits are hand-written SPICE for ngspice, the
logic is SystemVerilog, scripts are Tcl.

```
 3.3 V domain (vdd), sg13_hv devices                                    1.2 V domain (vdd_lo)
                     pixel                       readout_core
 pg -TX- fd -+- SF - RS -+- col --SH_R(1p)- hr - PSF_R -+- out_r -+  1 pF next stage
   rst_b -RSTp(vrd)      |  2 pF line                     | <- trim_dac (th, t0..t4; 16 units on out_s)
                         |                                |        +- swap - preamp - StrongARM - SR latch
                    col_load (cascoded sink,   SH_S(1p)- hs - PSF_S -+- out_s -+        ^ clk      | q
                    vrd, vbn, vbc, vbp)                          level_shifter x2    return_inverter
                                                                   ^ cmp_clk, swap         | dec
                     rtl/trim_sar.sv (d_cosim in the benches): clk, rst_n, dec -> trim[5:0], cmp_clk, swap, cal_done
                     (cal_done also switches the comparator's bias off)
```

## Results

The figures below come from `signoff run signoff/alertcolumn.toml` on commit f07c253 (a working
copy, 26 min 17 s on 8 cores shared with the record runs). Every row ran with the readout
core extracted from its layout (Magic, capacitance only) and the other blocks (pixel, column load,
comparator, level shifters, return inverter, the logic's buffers) from their schematics; signoff
labels such a run "on the schematic". The model's gain row compares the real-number model with the
transistors. The read noise is an estimate from .noise weighted by the CDS transfer function.
The benches' photogate is its signal charge alone, put into pg while tx is high; between
transfers pg is held at its empty level, as a photogate's own gate holds its well.
Corners: tt 3.3 V 27 C; slow_cold ss 3.0 V -40 C; slow_hot ss 3.0 V 85 C; fast_hot ff 3.6 V 85 C;
cross_cold sf 3.6 V -40 C. The datasheet is doc/datasheet.md.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | cross_cold |
|---|---|---|---|---|---|---|
| conversion gain, uV/e- | >= 15 | 34.9 | 32.8 | 31.9 | 37.0 | 35.7 |
| read noise, e- rms (estimate) | <= 12 (7 at tt, stretch) | 6.92 | 5.91 | 7.90 | 7.83 | 5.80 |
| settling error 400 ns after tx closes, mV | <= 0.5 | 0.18 | 0.12 | 0.42 | 0.23 | 0.12 |
| residual offset after trim, mV (worst of 20 samples) | <= 1.5 | 1.01 | 0.93 | 0.90 | 1.15 | 1.17 |
| calibration time, us | <= 5 | 2.65 | 2.65 | 2.65 | 2.65 | 2.65 |
| readout power, uW | <= 450 (tt) | 353 | | | | |
| model's gain against the transistors', % (model) | <= 5 | 0.94 | 0.81 | 1.06 | 1.07 | 0.96 |
| whole column (column.ok) | 1 | 1 | 1 | 1 | 1 | 1 |
| 10k/5k ratio in column.ok | 2 +- 2 % | 1.997 | 1.997 | 1.997 | 1.998 | 1.998 |
| lag after a 10,000 e- row, mV | <= 1 | 0.07 | 0.06 | 0.08 | 0.09 | 0.05 |
| nonlinearity over 500 mV, % (stretch) | <= 0.5 | 0.07 | 0.06 | 0.09 | 0.12 | 0.07 |
| pg below fd at the end of transfer, mV (own row) | >= 100 | 944 | 1020 | 911 | 873 | 1047 |
| comparator swap-state difference, mV (own row) | within 0.2 | 0.014 | 0.011 | 0.018 | 0.010 | 0.016 |
| comparator kick on 1 pF, mV (own row) | <= 3.5 | 0.32 | 0.34 | 0.28 | 0.34 | 0.37 |
| bias start-up after a 10 us ramp, us (own row) | <= 20 | 12.7 | 14.5 | 13.4 | 11.5 | 13.1 |
| DAC reference loop overshoot, % (own row) | <= 10 | 0.007 | 0.002 | 0.005 | 0.004 | 0.007 |

The logic's rows run once: the logic bench around the model passes 2,016 cases with no failure,
the reset test finds no unknown output bit, and the stock flow leaves no violation, with setup
slack 67.43 ns (slow) and 68.82 ns (fast) and hold slack 0.383 ns (slow) and 0.131 ns (fast)
on the routed block with its extracted parasitics and a 5 % derate.

The drawn core alone (`signoff run signoff/readout_core.toml`, CI of b70bfc8; the core has not
changed since) passes DRC in the
kit's KLayout deck and LVS, and its own bench reads an offset of 0.75 to 1.0 mV at code 16 and a
gain of 0.999 to 1.000 (extracted). The four planted faults are each caught: the fd capacitor
drawn 10 times too wide (conversion gain), the column line's capacitor ten times too large
(the model's gain), the final trim's clamp off by one (logic bench), and a follower source unit
drawn on the wrong output (LVS of the core).

Every row of the specification is met at the five corners and signoff/pending lists nothing.
Thinnest margins: the settling row at slow_hot (0.42 mV against 0.5 mV; the column's own slope
and the bias lines' recovery from the signal step), the residual at cross_cold (1.17 mV against
1.5 mV; the holds' pedestal difference, which calibration does not see) and the stretch read
noise at tt (6.92 e- against 7 e-). Records outside CI: doc/crossings.md,
doc/trim_drift.md, doc/transfer.md, doc/logic_residual.md and doc/logic_sequence.md.

## Commands

    make                 # the whole column at typical: calibration with the logic in d_cosim, then rows
    make test            # CI: build from source, unit tests, signoff run on each configuration, the open list
    make layout          # the drawn readout core (build/layout/readout_core.gds), from layout/readout_core.tcl
    make layout-png      # doc/readout_core.png from that GDS
    make model           # the model bench at typical (block decks, parameters, the model against the column)
    make flow            # the trim logic through the stock OpenROAD flow, timed at its slow and fast corners
    make drift           # calibrate at 27 C, hold the code at -40 and 85 C (doc/trim_drift.md)
    make crossings       # each block's shortest bench at the crossings of the range (doc/crossings.md)
    make transfer        # transfer curve on transistors and through the model (doc/transfer.md)
    make logic-records   # residual over 20,000 calibrations and one calibration, on the model (doc/logic_*.md)
    make datasheet-plots # the noise spectrum and settling curves of doc/datasheet.md

## Tools the project needs

- `signoff` (installed on the machine): the project's sign-off. It runs the benches at the
  corners and judges each figure against the locked limits. Only its last line `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that every failure is on the list signoff/pending.
- ngspice 45 with OSDI (the kit's PSP models), Icarus Verilog (d_cosim, the model, the logic's
  benches and tests), Magic and KLayout (the drawn core), Yosys, OpenROAD with OpenSTA and
  OpenROAD-flow-scripts in FLOW_HOME (/opt/orfs/flow) for the logic's flow, tclsh, GNU make,
  git, and the IHP SG13G2 kit under PDK_ROOT (/opt/pdk).
- For the records and curves outside CI only: python3 with matplotlib (from PyPI).

## Layout of the repository

- cells/: one block a file (pixel, col_load, sample_hold, col_follower, trim_dac (generated by
  cells/gen_trim_dac.tcl), readout_core, comparator, level_shifter, return_inverter, column).
- layout/: the Magic script that draws the readout core, and the script of its picture.
- rtl/: trim_sar.sv (the trim search) and trim_sar_cosim.sv (its d_cosim wrapper).
- model/: column_model.sv (the column's real-number model) and noise_budget.tcl (the
  charge-driven follower noise budget).
- benches/: plain ngspice decks, their shared includes, the row-line generator gen_rows.tcl, the
  model bench (model.tcl and its decks), the Icarus benches of the logic, the project's
  measurement scripts (CDS noise weighting, the column's function figure), and the runners of the
  records (drift, crossings, transfer, logic records, datasheet curves).
- flow/: the script, configuration and constraints that take the logic through the stock flow.
- signoff/: the configurations, the project's copy of the locked limits, and pending (open items).
- tests/: unit tests (tests/run), their cases (tests/cases/) and the planted faults (tests/faults/).
- doc/: the datasheet, design notes (each failure met, its cause and fix), the design-review
  table, the records and the curves.

## Interface notes for the chip

The row timing, calibration sequence, recalibration rule and pins are in doc/datasheet.md. In
short: tx high level vdd - 0.6 V; during calibration rst_b is held low and rs high, and tx keeps
pulsing at the row cadence; the first row after calibration is discarded; no row carries a bias
charge. At the 3.6 V end the thick-oxide gates see more than the kit's stated 3.3 V maximum,
which is an open reliability item.
