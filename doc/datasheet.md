# Alertcolumn datasheet

Alertcolumn is one column of a low-light imager for a star tracker, in IHP SG13G2: a photogate
pixel with a floating diffusion and source follower, a cascoded column load, two sample-and-holds
with pmos column followers, a 5-bit trim DAC with a half-step cell, a comparator, and the logic
that trims the column's offset at start-up. The column reads each row by correlated double
sampling. At power-up, with the pixel held in reset, the logic runs a successive-approximation
search twice, the second time with the comparator's inputs swapped, and applies the mean of the
two codes, so the comparator's own offset cancels. The code is held until the next reset.

![Transfer curve](transfer_curve.png)

## Block diagram

```
 3.3 V domain (vdd), sg13_hv devices                                    1.2 V domain (vdd_lo)
                     pixel                       readout_core
 pg -TX- fd -+- SF - RS -+- col --SH_R(1p)- hr - PSF_R -+- out_r -+  1 pF next stage
   rst_b -RSTp(vrd)      |  2 pF line                     | <- trim_dac (th, t0..t4)
                         |                                |        +- swap - preamp - StrongARM - SR latch
                    col_load (cascoded sink,   SH_S(1p)- hs - PSF_S -+- out_s -+        ^ clk      | q
                    vrd, vbn, vbc, vbp)                          level_shifter x2    return_inverter
                                                                   ^ cmp_clk, swap         | dec
                     trim_sar (logic): clk, rst_n, dec -> trim[5:0], cmp_clk, swap, cal_done
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| pg | charge in | vdd | photogate side of the transfer gate |
| tx | in | vdd | transfer gate, high level vdd - 0.6 V |
| rst_b | in | vdd | pixel reset, active low: fd is reset to vrd |
| rs | in | vdd | row select, active high |
| shr, shs | in | vdd | reset and signal sample-and-hold, high tracks, falling edge samples |
| iref | in | vdd | 5 uA reference current, sunk by the column |
| out_r, out_s | out | vdd | held reset and signal levels, for a 1 pF next stage |
| clk | in | vdd_lo | logic clock, 10 MHz |
| rst_n | in | vdd_lo | logic reset, active low, asynchronous; its release starts calibration |
| cal_done | out | vdd_lo | high when the code is applied; also turns the comparator's bias off |
| trim[5:0] | internal | vdd_lo | th = trim[0], t0..t4 = trim[5:1], in half steps |
| cmp_clk, swap, dec | internal | vdd_lo | comparator clock, input swap and decision |
| vdd, vdd_lo, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| vdd | 3.0 V | 3.3 V | 3.6 V |
| vdd_lo | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| iref | | 5 uA | |
| clk | | 10 MHz | |
| load on out_r, out_s | | 1 pF | |

## Results

Every figure below comes from `signoff run signoff/alertcolumn.toml` on commit f07c253 (a working
copy). The readout core is simulated from its extracted
layout (Magic, capacitance only) and every other block from its schematic, which signoff labels
"on the schematic". The read noise is an estimate (.noise weighted by the CDS transfer function).
The model's gain comes from the real-number model with the parameters written at the same corner.
Corners: tt 3.3 V 27 C; slow_cold ss 3.0 V -40 C; slow_hot ss 3.0 V 85 C; fast_hot ff 3.6 V 85 C;
cross_cold sf 3.6 V -40 C. Every figure meets its limit.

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
kit's KLayout deck and LVS, and reads an offset of 0.75 to 1.0 mV at code 16 and a gain of 0.999
to 1.000 (extracted). Its area is 52,838 um². The trim logic passes the stock OpenROAD flow
(routed and filled, 132 um square) with no violation and the slacks above.

Thinnest margins: the settling row at slow_hot (0.42 mV against 0.5 mV, the column's own slope
and the bias lines' recovery from the signal step), the residual at cross_cold (1.17 mV against
1.5 mV, the holds' pedestal difference, which calibration does not see) and the stretch read
noise at tt (6.92 e- against 7 e-).

## Curves

| curve | file | from |
|---|---|---|
| transfer curve and its deviation from a line | transfer_curve.png | `make transfer` (doc/transfer.md), transistors with the core extracted and the model, tt |
| input-referred noise and its CDS weighting | noise_spectrum.png | `make datasheet-plots`, noise bench at tt (.noise, estimate) |
| signal sample after tx closes | settling.png | `make datasheet-plots`, settle bench at tt, core extracted |
| calibration sequence | logic_sequence.png | `make logic-sequence` (doc/logic_sequence.md), the logic against the model |
| drawn readout core | readout_core.png | `make layout-png` |

![Noise](noise_spectrum.png) ![Settling](settling.png) ![Calibration](logic_sequence.png)

## Row timing

A row lasts 1.2 us. Times are from the row's start.

| time | line | action |
|---|---|---|
| 0 to 100 ns | rst_b | low: fd is reset to vrd |
| 150 ns | shr | rises: the reset hold tracks col |
| 500 ns | shr | falls: reset level held |
| 520 ns | shs, tx | rise: the signal hold tracks, charge moves from pg to fd |
| 650 ns | tx | falls: transfer ends |
| 1050 ns | shs | falls: signal level held, 400 ns after tx closes |
| 1150 ns | out_r - out_s | valid for the next stage |

The benches drive rst_b, tx and rs with 2 ns edges through 1 kohm and about 0.7 pF of line, and
shr and shs through 500 ohm, and the results hold for that drive. rs stays high while the column's row is read.

## Calibration and recalibration

Calibration runs at every release of rst_n and takes 42 clocks. A coarse search runs twice on
tracking holds, the second time with the comparator's inputs swapped, and applies the mean of
its two codes. The row driver then samples once in a row's order, and a fine search runs twice
on the held levels, in a window of four codes about each coarse result (c - 2 to c + 1), and
applies the mean of the two fine codes. The fine phase takes out what a tracking search cannot
see, the two holds' pedestal difference in a row's order.

Edges are the rising edges of clk. E0 is the first edge that samples rst_n high, and En is n
clocks later. Throughout, rst_b stays low and rs high, so the pixel is held in reset.

| edge | logic | row driver |
|---|---|---|
| before E0 | trim 32 (code 16, th off) | both holds track; tx pulses at the row cadence from 2.4 us before rst_n rises |
| E4 to E14 | coarse run 1: each even edge applies a trial, the odd edge after it raises cmp_clk, the next even edge reads dec | as before E0 |
| E14 to E24 | coarse run 2, swapped | as before E0; tx stays low from E24 until the first row |
| E24 | the coarse mean is applied | |
| E25 | | shs falls (holds) |
| E25 + 50 ns | | shr falls (holds), as in a row at 500 ns |
| shr + 20 ns | | shs rises (tracks), as in a row at 520 ns |
| shr + 550 ns | | shs falls (holds), as in a row at 1050 ns; this is 50 ns after E31 |
| E32 to E36 | fine run 1 on the held levels, straight | both holds keep holding |
| E36 to E40 | fine run 2 on the held levels, swapped | both holds keep holding |
| E40 | the fine mean is applied | both holds may track again |
| E42 | cal_done rises; the code holds until the next reset | |

At 10 MHz cal_done rises 4.25 us after rst_n (E0 follows rst_n by up to one clock). The first row
after calibration must be discarded. After power-up rst_n must stay low until the bias lines have
settled, which takes up to 4.5 us after the end of a 10 us supply ramp (bias bench, 14.5 us from
its start at slow_cold).

The trim step is the DAC's unit current over the follower's gm, and both fall with heat, so the
step stays within 1.076 to 1.193 mV over process, supply and -40 to 85 C (trim_step bench,
schematic). From 27 C to either end of the range it moves by at most 4.6 %, about 0.08 %/K. A
code found at 27 C and held at -40 and 85 C left offsets within 0.74 mV on three mismatch samples
(`make drift`, doc/trim_drift.md). A correction of up to 16 steps (19 mV) therefore moves by at
most 0.3 mV over 20 K. We recommend a new calibration whenever the die temperature has moved by
more than 20 K since the last one. Calibration takes 4.25 us and needs the column in reset.

## Stability and start-up

Every bias line comes from iref through mirrors and RC filters (col_load), with no loop, so the
column has no self-biased block and no zero-current state. The trim DAC's unit reference is the
only feedback amplifier: a weakly inverted nmos and a second nmos that drives a 100 kohm rppd
resistor, with 200 fF on the first device's drain as the dominant pole, biased from vbp. The
bias bench shows both at the five corners: after vdd, vdd_lo and iref ramp from zero over 10 us,
every bias line is within 1 % of its level 11.5 to 14.5 us from the ramp's start, and a 20 nA step into the
reference's dominant node gives a step response with at most 0.007 % overshoot (a two-pole loop
overshoots 10 % at about 60 degrees of phase margin). The comparator's latch is regenerative by
design and is reset every clock. The source followers have no loop.

## Model

model/column_model.sv is a real-number SystemVerilog model of the column for the chip's
simulations. It computes the conversion gain as q / C_fd times the transfer's share, the pixel
follower's gain and the core's gain; the signal sample's settling as a slew followed by one pole;
the trim correction from the step, the half cell and the carry at the 15 to 16 transition; the
comparator's decision with its offset; and the read noise, which is an estimate. The model bench
writes its parameters at each corner from block simulations and compares its gain with the whole
column's (model_gain row).

## Estimates and open items

- The read noise is an estimate from .noise in the tracking states, weighted by 4 sin²(pi f tau)
  with tau 550 ns, plus the holds' kT/C and the followers' noise. ngspice has no periodic noise
  analysis. The 5 uA reference is noiseless in the bench, and the bias lines add 2.5 to 4.7 e-
  within the figure.
- The model's noise is the same estimate.
- Reliability: at the 3.6 V end the thick-oxide gates see up to 3.61 V (column bench, max_vgs_v),
  above the kit's stated 3.3 V maximum for sg13_hv devices. This is open.
- The bench's photogate is its charge alone, injected into pg while tx is high; between transfers
  pg is held at the level where a copy of the transfer gate passes 0.1 nA, as a photogate's own
  gate holds its well. The settling, lag and ratio figures rest on that model of the photogate.
  In a window without charge the released pg creeps up and gives fd about 40 e-, which the dark
  level carries (injection_mv 1.31 to 1.75 mV, column bench).
- The stock flow's KLayout deck flags the whole-block density rules (Activ, GatPoly, Metal1 to
  Metal5) on the 132 um logic block. They are left to the chip's own fill and are not counted in
  flow.violations.
