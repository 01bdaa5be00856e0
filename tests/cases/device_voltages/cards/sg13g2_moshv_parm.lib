* Maximum drain-source voltage:         3.3
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ VGS_MAX = 3.0 VGD_MAX = 3.1 VGB_MAX = 3.2
+ VDS_MAX = 3.3 VDB_MAX = 1.6 VSB_MAX = 1.7
.model sg13g2_hv_nmos_psp_rf pspnqs103va       type          =  +1
+ VGS_MAX = 9 VGD_MAX = 9 VGB_MAX = 9
+ VDS_MAX = 9 VDB_MAX = 9 VSB_MAX = 9
.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ VGS_MAX = 2.0 VGD_MAX = 2.1 VGB_MAX = 2.2
+ VDS_MAX = 2.3 VDB_MAX = 1.4 VSB_MAX = 1.5
