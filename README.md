# Alertcolumn

A self-calibrating pixel-and-column readout channel for the low-light imager of a star tracker, in
IHP SG13G2: one column, from the photogate charge to the two sampled levels (reset and signal),
with the start-up logic that nulls the column's offset by a successive-approximation trim search
run twice with the comparator's inputs swapped. Circuits are hand-written SPICE for ngspice, the
logic is SystemVerilog, scripts are Tcl.

```
 3.3 V domain (vdd), sg13_hv devices                                    1.2 V domain (vdd_lo)
          pixel = pixel_tg + [pixel_sense]           [readout_core]
 pg -TX- fd -+- SF - RS -+- col --SH_R(1p)- hr - PSF_R -+- out_r -+  1 pF next stage
   rst_b -RSTp(vrd)      |  2 pF line                     | <- trim_dac (th, t0..t4; 16 units on out_s)
   Cfd (nmos gate; MIM   |                                |        +- swap - preamp - StrongARM - SR latch
   in the large-fd pixel) col_load (cascoded sink, SH_S(1p)- hs - PSF_S -+- out_s -+        ^ clk      | q   [comparator]
                    vrd, vbn, vbc, vbp)                          level_shifter x2    return_inverter
                                                                   ^ cmp_clk, swap         | dec
                     rtl/trim_sar.sv (d_cosim in the benches): clk, rst_n, dec -> trim[5:0], cmp_clk, swap, cal_done
                     (cal_done also switches the comparator's bias off)

 [ ] drawn in Magic from the kit's device generators and simulated from its extraction:
     pixel_sense and pixel_large_fd_sense (layout/pixel.tcl), readout_core, comparator
```

## Results

The datasheet (doc/datasheet.md) gives every figure at the five corners, with the run that made it:
`signoff run signoff/alertcolumn.toml` on commit d53d4b3, with the readout core, the pixel's sense
cell and the comparator extracted and the other blocks from their schematics with estimated wire
loads. Every row of the specification is met at five corners, and the 7 e- stretch read noise at
tt too (6.00 e-). Two of the project's own rows miss and stand in signoff/pending, so the run ends
SIGNOFF OPEN: the residual read in a row's order (0.91 mV worst against the project's 0.75 mV,
with the specification's 1.5 mV met) and the bench photogate's hold at fast_hot.

The column has two modes, which differ only in the pixel. The base pixel (full well about
13,000 e-, read noise 5.0 to 7.0 e-) suits faint stars. The pixel with the larger floating
diffusion (about 20,700 e- at tt, read noise 8.0 to 10.8 e-) suits bright stars at the cost of
noise. Its configuration, `signoff/alertcolumn_large_fd.toml`, runs the rows that depend on the
pixel, with its full well, and its figures are in the datasheet's section on that pixel.

Each drawn block is judged alone by its own configuration: `signoff/readout_core.toml`,
`signoff/pixel.toml` and `signoff/comparator.toml` (DRC, LVS, LEF where handed over, and one row
that a layout slip moves). The planted faults are each caught: the reset rail's resistor a tenth
of its length (power), the column line's capacitor ten times too large (the model's gain), the
final trim's clamp off by one (logic bench), a follower source unit drawn on the wrong output (LVS
of the core), fd's port drawn as a wide stub (the pixel's fd gain), a comparator MIM drawn larger
(LVS) and its clock track beside a latch node (its offset), and the large-fd MIM left at the base
size (full well). Open items are listed in signoff/pending, which CI prints. CI takes about an
hour and a half on this machine's eight cores, most of it the residual row's 100 calibrations.

Records outside CI: doc/residual_long.md, doc/device_voltages.md, doc/crossings.md,
doc/trim_drift.md, doc/transfer.md, doc/logic_residual.md and doc/logic_sequence.md.

## Commands

    make                 # the whole column at typical: calibration with the logic in d_cosim, then rows
    make test            # CI: build from source, unit tests, signoff run on each configuration, the open list
    make layout          # the drawn blocks in build/layout: readout core, pixel sense cells, comparator (GDS, LEF)
    make layout-png      # doc/readout_core.png; make pixel-png and make comparator-png draw the other two
    make model           # the model bench at typical (block decks, parameters, the model against the column)
    make flow            # the trim logic through the stock OpenROAD flow, timed at its slow and fast corners
    make drift           # calibrate at 27 C, hold the code at -40 and 85 C (doc/trim_drift.md)
    make crossings       # each block's shortest bench at the crossings of the range (doc/crossings.md)
    make transfer        # transfer curve on transistors and through the model (doc/transfer.md)
    make logic-records   # residual over 20,000 calibrations and one calibration, on the model (doc/logic_*.md)
    make model-samples   # the model on a cal run's own samples, beside the transistors' residuals
    make record-step     # the trim step's spread over 20 mismatch samples
    make full-well-base  # the base pixel's full well, on the bench that the large-fd configuration runs
    make residual-long   # the cal bench over 60 mismatch samples at cross_cold (doc/residual_long.md)
    make device-voltages # every device's terminal voltages against the kit's model cards (doc/device_voltages.md)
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

- cells/: one block a file (pixel with pixel_tg and pixel_sense, pixel_large_fd with
  pixel_large_fd_sense, col_load, sample_hold, col_follower, trim_dac (generated by
  cells/gen_trim_dac.tcl), readout_core, comparator, level_shifter, return_inverter, column).
  column selects its pixel by the parameter large_fd (cells/column_mode.inc sets 0).
- layout/: the Magic scripts that draw the readout core, the pixel's sense cells and the
  comparator, and the script of their pictures.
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
charge. Device stress over the kit's model cards is tabulated in doc/device_voltages.md and is
an open item.
