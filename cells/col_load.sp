.subckt col_load col iref vrd vbn vbc vbp vdd vss

* REFERENCE
* iref feeds a plain diode of four units. No loop, so there is no zero-current state to start from.
XMr1 iref iref vss vss sg13_hv_nmos w=2u l=4u            $ unit: 1.25 uA, long L for matching and low gm
XMr2 iref iref vss vss sg13_hv_nmos w=2u l=4u
XMr3 iref iref vss vss sg13_hv_nmos w=2u l=4u
XMr4 iref iref vss vss sg13_hv_nmos w=2u l=4u
XRfn iref vbn vss rhigh w=0.5u l=338u                    $ 1 Mohm
XCfn vbn vss cap_cmim w=18.26u l=18.26u                  $ 0.5 pF, plus the unit gates on the line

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
* about 0.4 V at every corner: their saturation voltage (0.2 to 0.22 V) and 0.18 V to spare.
XMcp nc np vdd vdd sg13_hv_pmos w=10u l=2u
XMcd nc nc ncs vss sg13_hv_nmos w=3.2u l=1u
XRcs ncs vss vss rppd w=0.5u l=154u
XRfc nc vbc vss rhigh w=0.5u l=338u
XCfc vbc vss cap_cmim w=18.26u l=18.26u

* RESET RAIL
* vrd sits 5 uA x 70 kohm (0.35 V) below vdd: the reset lift of fd (about 0.2 V) plus 0.15 V, so
* the reset pmos stays back-biased when off. rppd keeps the margin within 2 % from -40 to 85 C,
* where rhigh lost a quarter of it hot.
XRrd vdd vrd vss rppd w=0.5u l=135u
XMdc vrd vbc nd vss sg13_hv_nmos w=4u l=1u
XMd1 nd vbn vss vss sg13_hv_nmos w=2u l=4u
XMd2 nd vbn vss vss sg13_hv_nmos w=2u l=4u
XMd3 nd vbn vss vss sg13_hv_nmos w=2u l=4u
XMd4 nd vbn vss vss sg13_hv_nmos w=2u l=4u
XCrd vrd vss cap_cmim w=25.82u l=25.82u                  $ 1 pF holds vrd while a reset recharges fd

* COLUMN LOAD
XMlc col vbc nl vss sg13_hv_nmos w=16u l=1u               $ wide, so it keeps saturation with col at 0.7 V (slow_hot)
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
.ends col_load
