.subckt trim_dac out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd vss

* UNIT CURRENT REFERENCE
* The unit current is a weakly inverted Vgs over a poly resistor, so it falls with heat as the
* followers' gm does at their fixed current, and the step (unit / gm) stays flat.
XG1 gd  gr  vss vss sg13_hv_nmos w=10u l=2u       $ Vgs about 0.5 V at 0.1 uA
XGB gd  vbp vdd vdd sg13_hv_pmos w=0.5u l=5u      $ 0.1 uA, 1/50 of a follower source unit
XG2 gp  gd  gr  vss sg13_hv_nmos w=4u l=1u
XGR gr  vss vss rppd w=0.5u l=192u                $ 100 kohm
XGC gd  vss cap_cmim w=11.5u l=11.5u              $ 200 fF, the loop's dominant pole
XGD gp  gp  vdd vdd sg13_hv_pmos w=10u l=2u
XGM nu  gp  vdd vdd sg13_hv_pmos w=10u l=2u
XGN nu  nu  vss vss sg13_hv_nmos w=11.5u l=5.6u

* HALF CELL
XMch out_r vbc ch vss sg13_hv_nmos w=0.5u l=1u
XMuh ch nu sh vss sg13_hv_nmos w=0.5u l=11.2u
XMsh sh th vss vss sg13_hv_nmos w=2u l=0.45u

* BIT T0
XMcb0_0 out_r vbc cb0_0 vss sg13_hv_nmos w=0.5u l=1u
XMub0_0 cb0_0 nu sb0_0 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb0_0 sb0_0 t0 vss vss sg13_hv_nmos w=2u l=0.45u

* BIT T1
XMcb1_0 out_r vbc cb1_0 vss sg13_hv_nmos w=0.5u l=1u
XMub1_0 cb1_0 nu sb1_0 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb1_0 sb1_0 t1 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb1_1 out_r vbc cb1_1 vss sg13_hv_nmos w=0.5u l=1u
XMub1_1 cb1_1 nu sb1_1 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb1_1 sb1_1 t1 vss vss sg13_hv_nmos w=2u l=0.45u

* BIT T2
XMcb2_0 out_r vbc cb2_0 vss sg13_hv_nmos w=0.5u l=1u
XMub2_0 cb2_0 nu sb2_0 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb2_0 sb2_0 t2 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb2_1 out_r vbc cb2_1 vss sg13_hv_nmos w=0.5u l=1u
XMub2_1 cb2_1 nu sb2_1 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb2_1 sb2_1 t2 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb2_2 out_r vbc cb2_2 vss sg13_hv_nmos w=0.5u l=1u
XMub2_2 cb2_2 nu sb2_2 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb2_2 sb2_2 t2 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb2_3 out_r vbc cb2_3 vss sg13_hv_nmos w=0.5u l=1u
XMub2_3 cb2_3 nu sb2_3 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb2_3 sb2_3 t2 vss vss sg13_hv_nmos w=2u l=0.45u

* BIT T3
XMcb3_0 out_r vbc cb3_0 vss sg13_hv_nmos w=0.5u l=1u
XMub3_0 cb3_0 nu sb3_0 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb3_0 sb3_0 t3 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb3_1 out_r vbc cb3_1 vss sg13_hv_nmos w=0.5u l=1u
XMub3_1 cb3_1 nu sb3_1 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb3_1 sb3_1 t3 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb3_2 out_r vbc cb3_2 vss sg13_hv_nmos w=0.5u l=1u
XMub3_2 cb3_2 nu sb3_2 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb3_2 sb3_2 t3 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb3_3 out_r vbc cb3_3 vss sg13_hv_nmos w=0.5u l=1u
XMub3_3 cb3_3 nu sb3_3 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb3_3 sb3_3 t3 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb3_4 out_r vbc cb3_4 vss sg13_hv_nmos w=0.5u l=1u
XMub3_4 cb3_4 nu sb3_4 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb3_4 sb3_4 t3 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb3_5 out_r vbc cb3_5 vss sg13_hv_nmos w=0.5u l=1u
XMub3_5 cb3_5 nu sb3_5 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb3_5 sb3_5 t3 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb3_6 out_r vbc cb3_6 vss sg13_hv_nmos w=0.5u l=1u
XMub3_6 cb3_6 nu sb3_6 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb3_6 sb3_6 t3 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb3_7 out_r vbc cb3_7 vss sg13_hv_nmos w=0.5u l=1u
XMub3_7 cb3_7 nu sb3_7 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb3_7 sb3_7 t3 vss vss sg13_hv_nmos w=2u l=0.45u

* BIT T4
XMcb4_0 out_r vbc cb4_0 vss sg13_hv_nmos w=0.5u l=1u
XMub4_0 cb4_0 nu sb4_0 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_0 sb4_0 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_1 out_r vbc cb4_1 vss sg13_hv_nmos w=0.5u l=1u
XMub4_1 cb4_1 nu sb4_1 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_1 sb4_1 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_2 out_r vbc cb4_2 vss sg13_hv_nmos w=0.5u l=1u
XMub4_2 cb4_2 nu sb4_2 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_2 sb4_2 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_3 out_r vbc cb4_3 vss sg13_hv_nmos w=0.5u l=1u
XMub4_3 cb4_3 nu sb4_3 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_3 sb4_3 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_4 out_r vbc cb4_4 vss sg13_hv_nmos w=0.5u l=1u
XMub4_4 cb4_4 nu sb4_4 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_4 sb4_4 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_5 out_r vbc cb4_5 vss sg13_hv_nmos w=0.5u l=1u
XMub4_5 cb4_5 nu sb4_5 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_5 sb4_5 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_6 out_r vbc cb4_6 vss sg13_hv_nmos w=0.5u l=1u
XMub4_6 cb4_6 nu sb4_6 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_6 sb4_6 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_7 out_r vbc cb4_7 vss sg13_hv_nmos w=0.5u l=1u
XMub4_7 cb4_7 nu sb4_7 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_7 sb4_7 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_8 out_r vbc cb4_8 vss sg13_hv_nmos w=0.5u l=1u
XMub4_8 cb4_8 nu sb4_8 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_8 sb4_8 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_9 out_r vbc cb4_9 vss sg13_hv_nmos w=0.5u l=1u
XMub4_9 cb4_9 nu sb4_9 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_9 sb4_9 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_10 out_r vbc cb4_10 vss sg13_hv_nmos w=0.5u l=1u
XMub4_10 cb4_10 nu sb4_10 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_10 sb4_10 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_11 out_r vbc cb4_11 vss sg13_hv_nmos w=0.5u l=1u
XMub4_11 cb4_11 nu sb4_11 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_11 sb4_11 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_12 out_r vbc cb4_12 vss sg13_hv_nmos w=0.5u l=1u
XMub4_12 cb4_12 nu sb4_12 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_12 sb4_12 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_13 out_r vbc cb4_13 vss sg13_hv_nmos w=0.5u l=1u
XMub4_13 cb4_13 nu sb4_13 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_13 sb4_13 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_14 out_r vbc cb4_14 vss sg13_hv_nmos w=0.5u l=1u
XMub4_14 cb4_14 nu sb4_14 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_14 sb4_14 t4 vss vss sg13_hv_nmos w=2u l=0.45u
XMcb4_15 out_r vbc cb4_15 vss sg13_hv_nmos w=0.5u l=1u
XMub4_15 cb4_15 nu sb4_15 vss sg13_hv_nmos w=0.5u l=5.6u
XMsb4_15 sb4_15 t4 vss vss sg13_hv_nmos w=2u l=0.45u

* FIXED 16 UNITS ON OUT_S
* Their switches are held on by vbc (1.17 to 1.41 V over the corners, near a code line high) to match the drop.
XMcf0 out_s vbc cf0 vss sg13_hv_nmos w=0.5u l=1u
XMuf0 cf0 nu sf0 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf0 sf0 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf1 out_s vbc cf1 vss sg13_hv_nmos w=0.5u l=1u
XMuf1 cf1 nu sf1 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf1 sf1 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf2 out_s vbc cf2 vss sg13_hv_nmos w=0.5u l=1u
XMuf2 cf2 nu sf2 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf2 sf2 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf3 out_s vbc cf3 vss sg13_hv_nmos w=0.5u l=1u
XMuf3 cf3 nu sf3 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf3 sf3 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf4 out_s vbc cf4 vss sg13_hv_nmos w=0.5u l=1u
XMuf4 cf4 nu sf4 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf4 sf4 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf5 out_s vbc cf5 vss sg13_hv_nmos w=0.5u l=1u
XMuf5 cf5 nu sf5 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf5 sf5 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf6 out_s vbc cf6 vss sg13_hv_nmos w=0.5u l=1u
XMuf6 cf6 nu sf6 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf6 sf6 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf7 out_s vbc cf7 vss sg13_hv_nmos w=0.5u l=1u
XMuf7 cf7 nu sf7 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf7 sf7 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf8 out_s vbc cf8 vss sg13_hv_nmos w=0.5u l=1u
XMuf8 cf8 nu sf8 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf8 sf8 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf9 out_s vbc cf9 vss sg13_hv_nmos w=0.5u l=1u
XMuf9 cf9 nu sf9 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf9 sf9 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf10 out_s vbc cf10 vss sg13_hv_nmos w=0.5u l=1u
XMuf10 cf10 nu sf10 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf10 sf10 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf11 out_s vbc cf11 vss sg13_hv_nmos w=0.5u l=1u
XMuf11 cf11 nu sf11 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf11 sf11 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf12 out_s vbc cf12 vss sg13_hv_nmos w=0.5u l=1u
XMuf12 cf12 nu sf12 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf12 sf12 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf13 out_s vbc cf13 vss sg13_hv_nmos w=0.5u l=1u
XMuf13 cf13 nu sf13 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf13 sf13 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf14 out_s vbc cf14 vss sg13_hv_nmos w=0.5u l=1u
XMuf14 cf14 nu sf14 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf14 sf14 vbc vss vss sg13_hv_nmos w=2u l=0.45u
XMcf15 out_s vbc cf15 vss sg13_hv_nmos w=0.5u l=1u
XMuf15 cf15 nu sf15 vss sg13_hv_nmos w=0.5u l=5.6u
XMsf15 sf15 vbc vss vss sg13_hv_nmos w=2u l=0.45u

.ends trim_dac
