.subckt col_load col iref vrd vbn vbc vbp vdd vss

* REFERENCE
* iref feeds a plain diode of four units. No loop, so there is no zero-current state to start from.
XMr1 iref iref vss vss sg13_hv_nmos w=2u l=4u            $ unit: 1.25 uA, long L for matching and low gm
XMr2 iref iref vss vss sg13_hv_nmos w=2u l=4u
XMr3 iref iref vss vss sg13_hv_nmos w=2u l=4u
XMr4 iref iref vss vss sg13_hv_nmos w=2u l=4u
XRfn iref vbn vss rhigh w=0.5u l=169u                    $ 0.5 Mohm: with 1 pF, the corner of 1 Mohm with 0.5 pF
XCfn vbn vss cap_cmim w=25.82u l=25.82u                  $ 1 pF: halves the kick from nl's fall under a signal step

* PMOS SOURCE BIAS
XMp1 np vbn vss vss sg13_hv_nmos w=2u l=4u
XMp2 np vbn vss vss sg13_hv_nmos w=2u l=4u
XMp3 np vbn vss vss sg13_hv_nmos w=2u l=4u
XMp4 np vbn vss vss sg13_hv_nmos w=2u l=4u
XMpd np np vdd vdd sg13_hv_pmos w=10u l=2u
XRfp np vbp vss rhigh w=0.5u l=338u
XCfp vbp vdd cap_cmim w=18.26u l=18.26u

* CASCODE BIAS
* A replica of the load's cascode at its current density (a fifth of its width at a fifth of its
* current), its source lifted by 5 uA in 80 kohm of rppd, so the units under every cascode keep
* about 0.4 V: their saturation voltage (0.2 V at slow_cold) and about 0.2 V to spare.
XMcp nc np vdd vdd sg13_hv_pmos w=10u l=2u
XMcd nc nc ncs vss sg13_hv_nmos w=3.2u l=1u
XRcs ncs vss vss rppd w=0.5u l=154u
XRfc nc vbc vss rhigh w=0.5u l=169u                      $ 0.5 Mohm, 1 pF: as vbn's filter
XCfc vbc vss cap_cmim w=25.82u l=25.82u                  $ 1 pF: halves the kick through the cascode's Cgd from col

* RESET RAIL
* The reset lift of fd grows with the supply, because rst_b swings to vdd: 155 to 183 mV at 3.0 V,
* 196 mV at 3.3 V, 243 mV at 3.6 V. vrd's margin below vdd follows it: a current (vdd - Vgs) / R1 of
* rppd, mirrored at half into R2 of rppd, so margin = (R2 / 2 R1) (vdd - Vgs), about 0.15 V above
* the lift at every supply. Both resistors are rppd, so the margin holds hot and across the sheet
* resistance corners.
XRt1 vdd nt vss rppd w=0.5u l=470u                       $ R1, 245 kohm: 10 uA at 3.3 V
XMt1 nt nt vss vss sg13_hv_nmos w=2u l=4u
XMt2 nt nt vss vss sg13_hv_nmos w=2u l=4u
XMt3 nt nt vss vss sg13_hv_nmos w=2u l=4u
XMt4 nt nt vss vss sg13_hv_nmos w=2u l=4u
XMt5 nt nt vss vss sg13_hv_nmos w=2u l=4u
XMt6 nt nt vss vss sg13_hv_nmos w=2u l=4u
XMt7 nt nt vss vss sg13_hv_nmos w=2u l=4u
XMt8 nt nt vss vss sg13_hv_nmos w=2u l=4u
XRrd vdd vrd vss rppd w=0.5u l=144u                      $ R2, 75 kohm
XMdc vrd vbc nd vss sg13_hv_nmos w=4u l=1u
XMd1 nd nt vss vss sg13_hv_nmos w=2u l=4u
XMd2 nd nt vss vss sg13_hv_nmos w=2u l=4u
XMd3 nd nt vss vss sg13_hv_nmos w=2u l=4u
XMd4 nd nt vss vss sg13_hv_nmos w=2u l=4u
XCrd vrd vss cap_cmim w=25.82u l=25.82u                  $ 1 pF holds vrd while a reset recharges fd

* COLUMN LOAD
XMlc col vbc nl vss sg13_hv_nmos w=16u l=1u               $ wide, so it keeps saturation with col at 0.75 V (slow_hot)
XMl1 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl2 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl3 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl4 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl5 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl6 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl7 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl8 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl9 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl10 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl11 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl12 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl13 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl14 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl15 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl16 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl17 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl18 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl19 nl vbn vss vss sg13_hv_nmos w=2u l=4u
XMl20 nl vbn vss vss sg13_hv_nmos w=2u l=4u

* WIRE ESTIMATES
* Metal1 and Metal2 at 0.2 fF/um, as in the pixel. The load's 20 units and its cascode lie in a row
* about 40 um long, with the reference, the filters and the reset rail beside it.
Cwvbn vbn vss 8f                                         $ 40 um: along the 20 load units
Cwvbc vbc vss 6f                                         $ 30 um: cascode and reset rail sink
Cwvbp vbp vss 2f                                         $ 10 um: to the cell's edge
Cwnl nl vss 8f                                           $ 40 um: sources of the load units
Cwnt nt vss 6f                                           $ 30 um: the reset rail's mirror
Cwiref iref vss 2f                                       $ 10 um: to the cell's edge
Cwcol col vss 2f                                         $ 10 um: cascode drain to the column line
.ends col_load
