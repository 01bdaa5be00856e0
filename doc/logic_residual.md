# Residual offset after trim, on the model

The trim search (rtl/trim_sar.sv, coarse runs on tracking holds and a fine phase on held samples) ran 20,000 calibrations against the column model (model/column_model.sv) in Icarus, made by `make logic-residual`. The row lines follow the cal bench, and the residual is read on one pair of samples in a row's order after cal_done. The column and comparator offsets are Gaussian, with the sigmas of the cal bench's 20 mismatch samples (tt, readout core extracted, other blocks schematic). The calibrations fall into 40 groups of 500, and each group draws its own trim step, carry from code 15 to 16 and hold pedestal, because the model takes them as parameters. The held step and the decision delay are the model bench's (build/record-model-tt/spec/model/tt/column_model.params).

| input | value | source |
|---|---|---|
| column offset before trim, sigma | 1.511 mV (mean +0.082 mV, not applied) | cal bench, pretrim_mv |
| comparator offset, sigma | 1.308 mV (mean -0.289 mV, not applied) | cal bench, cmp_offset_lsb times the step |
| hold pedestal, out_r - out_s | +0.271 mV, sigma 0.125 mV | model bench (PED_R_MV - PED_S_MV); sigma of the cal bench's ped_mv (mean +0.357 mV, not applied) |
| trim step | 1.158 mV, sigma 0.049 mV | model bench (STEP_MV); sigma of each sample's mean of step_0_mv, step_16_mv and step_31_mv over 20 samples of the trim_step bench at tt, extracted core |
| half cell | 0.461 of the group's step | model bench, HALF_MV over STEP_MV |
| carry from code 15 to 16 | sigma 0.180 step | hand estimate from the kit's mismatch parameters and a unit's gm/Id (design notes, "Residual offset on the model"); no bench measures it |
| extra share of a step on held samples | 0.110 | model bench, K_HOLD |
| decision delay | 6.43 ns | model bench, T_DEC_NS |

| result | value |
|---|---|
| calibrations | 20,000 |
| without cal_done | 0 |
| median residual | 0.176 mV |
| 99th percentile | 0.584 mV |
| largest residual | 0.846 mV |
| over 1.5 mV | 0 (0.000 %) |

The same cal bench samples, on transistors, left 0.005 to 0.446 mV (median 0.281 mV), shown as ticks under the histogram.

![Residual offset after trim](logic_residual.png)

No calibration left more than 1.5 mV, and every one raised cal_done.
