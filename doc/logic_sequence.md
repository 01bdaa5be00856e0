# Calibration sequence, on the model

One calibration of the trim search (rtl/trim_sar.sv) against the column model, made by `make logic-sequence`. The column offset is +4.30 mV and the comparator offset +1.50 mV, with the mean trim step of the cal bench's samples (1.285 mV at tt, readout core extracted, other blocks schematic), a half cell of half a step and no carry. The bench clock is 10 MHz.

| result | value |
|---|---|
| rst_n rising to cal_done rising | 2.600 us |
| final trim | 39 half units |
| out_r - out_s after cal_done | -0.196 mV |

![Calibration sequence](logic_sequence.png)
