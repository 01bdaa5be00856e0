# Residual offset after trim, on the model

The trim search (rtl/trim_sar.sv) ran 20,000 calibrations against the column model (model/column_model.sv) in Icarus, made by `make logic-residual`. The column and comparator offsets are Gaussian, with the sigmas of the cal bench's 20 mismatch samples (tt, readout core extracted, other blocks schematic). The calibrations fall into 40 groups of 500, and each group draws its own trim step from the samples' step and its own carry from code 15 to 16, because the model takes both as parameters.

| input | value | source |
|---|---|---|
| column offset before trim, sigma | 1.683 mV (mean +0.726 mV, not applied) | cal bench, pretrim_mv |
| comparator offset, sigma | 1.440 mV (mean +0.291 mV, not applied) | cal bench, cmp_offset_lsb times step_mv |
| trim step | 1.285 mV, sigma 0.048 mV (1.183 to 1.350) | cal bench, step_mv |
| half cell | half the group's step | nominal |
| carry from code 15 to 16 | sigma 0.180 step | hand estimate from the kit's mismatch parameters and a unit's gm/Id (doc/design_notes.md); no bench measures it |

| result | value |
|---|---|
| calibrations | 20,000 |
| without cal_done | 0 |
| median residual | 0.191 mV |
| 99th percentile | 0.622 mV |
| largest residual | 1.063 mV |
| over 1.5 mV | 0 (0.000 %) |

The same cal bench samples, on transistors, left 0.125 to 1.013 mV (median 0.679 mV), shown as ticks under the histogram.

![Residual offset after trim](logic_residual.png)

No calibration left more than 1.5 mV, and every one raised cal_done.
