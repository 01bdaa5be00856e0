.param vtx='vdd-0.6'
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd_lo}
iref vdd iref 5u
* PHOTOGATE HOLD
.include photogate_hold.inc
bpgh pg pgr_b i = 1m * v(pgh) * (v(pg) - v(pgr_b))
rrst rst_s rst_b 1k
xcrst rst_b 0 cap_cmim w=18.26u l=18.26u
rtx tx_s tx 1k
xctx tx 0 cap_cmim w=18.26u l=18.26u
vrs rs_s 0 {vdd}
rrs rs_s rs 1k
xcrs rs 0 cap_cmim w=18.26u l=18.26u
rshr shr_s shr 500
rshs shs_s shs 500
xcor out_r 0 cap_cmim w=25.82u l=25.82u
xcos out_s 0 cap_cmim w=25.82u l=25.82u
