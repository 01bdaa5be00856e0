.subckt readout_core col shr shs out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd vss
Xshr col hr shr vdd vss sample_hold
Xshs col hs shs vdd vss sample_hold
Xfr hr out_r vbp vdd vss col_follower
Xfs hs out_s vbp vdd vss col_follower
Xdac out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd vss trim_dac
.ends readout_core
