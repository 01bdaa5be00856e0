# Calibration sequence, on the model

One calibration of the trim search (rtl/trim_sar.sv) against the column model, made by `make logic-sequence`. The column offset is +4.30 mV and the comparator offset +1.50 mV. The trim step (1.158 mV), half cell, carry, hold pedestals (+0.271 mV on out_r - out_s), held step and decision delay are the model bench's at tt, readout core extracted, other blocks schematic (build/record-model-tt/spec/model/tt/column_model.params). The bench clock is 10 MHz, and shr and shs follow the cal bench: both hold for the fine phase, and the residual is read on one pair of samples in a row's order after cal_done.

| result | value |
|---|---|
| rst_n rising to cal_done rising | 4.250 us |
| final trim | 40 half units |
| out_r - out_s in a row's order after cal_done | -0.059 mV |

![Calibration sequence](logic_sequence.png)
