core_offset: the readout core alone, a dark row and a row with a 500 mV step, in a row's order at code 16
.param vcr='vdd-1.4' vstep=0.5
.include ../cells/readout_core.sp
.include ../cells/col_load.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd_lo}
iref vdd iref 5u
xload col iref vrd vbn vbc vbp vdd 0 col_load

* COLUMN LINE
* The pixel follower is replaced by a source with 10 ns edges behind 10 kohm, col's source
* resistance at tt from the model bench's pixel deck (8.3 to 11.9 kohm over the corners). The
* second row's signal step comes 80 ns after shs starts to track.
vcol col_s 0 pwl(0 {vcr} 1.8u {vcr} 1.81u {vcr-vstep})
rcol col_s col 10k
xcline col 0 cap_cmim w=36.51u l=36.51u

* SAMPLE CLOCKS
* Two rows of 1.2 us in a row's order: shs holds, shr falls at 500 ns, shs tracks 20 ns later
* and falls at 1050 ns.
vshr shr_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.35u 0 1.351u {vdd} 1.7u {vdd} 1.701u 0)
vshs shs_s 0 pwl(0 {vdd} 0.45u {vdd} 0.451u 0 0.52u 0 0.521u {vdd} 1.05u {vdd} 1.051u 0 1.72u 0 1.721u {vdd} 2.25u {vdd} 2.251u 0)
rshr shr_s shr 500
rshs shs_s shs 500

* TRIM CODE 16
vlhi lhi 0 {vdd_lo}
vllo llo 0 0
xbt4 t4 lhi vdd_lo 0 sg13g2_buf_2
xbt3 t3 llo vdd_lo 0 sg13g2_buf_2
xbt2 t2 llo vdd_lo 0 sg13g2_buf_2
xbt1 t1 llo vdd_lo 0 sg13g2_buf_2
xbt0 t0 llo vdd_lo 0 sg13g2_buf_2
xbth th llo vdd_lo 0 sg13g2_buf_2

* CORE AND NEXT STAGES
xcore col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd 0 readout_core
xcor out_r 0 cap_cmim w=25.82u l=25.82u
xcos out_s 0 cap_cmim w=25.82u l=25.82u

.tran 1n 2.4u
.control
set num_threads=1
save out_r out_s col
run
let vdiff = v(out_r) - v(out_s)
meas tran d1 find vdiff at=1.15u
meas tran d2 find vdiff at=2.35u
meas tran col1 find v(col) at=1.65u
meas tran col2 find v(col) at=2.2u
meas tran outs find v(out_s) at=1.15u
let offset_mv = d1 * 1e3
let gain = (d2 - d1) / (col1 - col2)
print offset_mv gain outs col1 col2
.endc
.end
