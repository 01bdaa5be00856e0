.subckt comparator inp inn clk sw sw_b q vbn cal_done vdd_lo vdd vss

* SWAP
XS1 pos sw   inp vdd sg13_hv_pmos w=4u l=0.5u
XS2 neg sw   inn vdd sg13_hv_pmos w=4u l=0.5u
XS3 neg sw_b inp vdd sg13_hv_pmos w=4u l=0.5u
XS4 pos sw_b inn vdd sg13_hv_pmos w=4u l=0.5u

* BIAS BRANCH
* One small device samples the column's vbn, so the comparator's switching never reaches that
* line through a large gate. Its drain is switched, not its source, so turning it off after
* cal_done moves little charge on vbn.
XIP cal_b cal_done vdd_lo vdd_lo sg13_lv_pmos w=0.5u l=0.13u
XIN cal_b cal_done vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XR  nr  vbn   vss vss sg13_hv_nmos w=0.5u l=2u    $ 1 um^2 of gate on vbn, 0.8 uA at tt
XRS pd  cal_b nr  vss sg13_hv_nmos w=2u l=0.6u
XPD pd  pd    vdd vdd sg13_hv_pmos w=2u l=2u
XPM nb  pd    vdd vdd sg13_hv_pmos w=8u l=2u      $ x4, 3.2 uA
XND nb  nb    vss vss sg13_hv_nmos w=2u l=2u
XNO nb  cal_done vss vss sg13_hv_nmos w=1u l=0.6u $ holds the tail off in readout
XCN nb  vss cap_cmim w=11.6u l=11.6u
* The latch's tail has a line of its own: on a shared line its clocked drain moved the
* preamplifier's tail current, and the pair's sources kicked the inputs 10 mV.
XPL nl  pd    vdd vdd sg13_hv_pmos w=8u l=2u
XNL nl  nl    vss vss sg13_hv_nmos w=2u l=2u
XNK nl  cal_done vss vss sg13_hv_nmos w=1u l=0.6u

* PREAMPLIFIER
* It carries the pair that sets the offset, and its outputs take the latch's kick on 50 kohm, so
* the followers see only what crosses its own Cgd.
XA1 pa pos ps vss sg13_hv_nmos w=24u l=2u          $ 48 um^2 a side
XA2 pb neg ps vss sg13_hv_nmos w=24u l=2u
XAT ps nb  vss vss sg13_hv_nmos w=16u l=2u         $ 25 uA, steady through the search
XRA vdd pa vss rppd w=0.5u l=96u                   $ 50 kohm, gain 6.7 at tt
XRB vdd pb vss rppd w=0.5u l=96u
XCA pa vss cap_cmim w=8.2u l=8.2u                  $ 100 fF soaks the latch tail's kick
XCB pb vss cap_cmim w=8.2u l=8.2u

* LATCH
* pb rises when pos is above neg, so pb drives the side that pulls oa down.
XM1 xa pb cs vss sg13_hv_nmos w=4u l=1u
XM2 xb pa cs vss sg13_hv_nmos w=4u l=1u
XMT cs clk tl vss sg13_hv_nmos w=2u l=0.6u
XST tl nl  vss vss sg13_hv_nmos w=8u l=2u          $ 12 uA limit
XM3 oa ob xa vss sg13_hv_nmos w=4u l=0.6u
XM4 ob oa xb vss sg13_hv_nmos w=4u l=0.6u
XM5 oa ob vdd vdd sg13_hv_pmos w=2u l=0.5u
XM6 ob oa vdd vdd sg13_hv_pmos w=2u l=0.5u

* PRECHARGE
XP1 oa clk vdd vdd sg13_hv_pmos w=1u l=0.5u
XP2 ob clk vdd vdd sg13_hv_pmos w=1u l=0.5u
XP3 xa clk vdd vdd sg13_hv_pmos w=1u l=0.5u
XP4 xb clk vdd vdd sg13_hv_pmos w=1u l=0.5u

* OUTPUT BUFFERS
* Each latch output drives one inverter whatever q holds. Driving the nand gates directly let
* the latch's state load oa and ob unequally, a history-dependent offset above 0.3 mV.
XBA1P ia oa vdd vdd sg13_hv_pmos w=1u l=0.5u
XBA1N ia oa vss vss sg13_hv_nmos w=1u l=0.6u
XBB1P ib ob vdd vdd sg13_hv_pmos w=1u l=0.5u
XBB1N ib ob vss vss sg13_hv_nmos w=1u l=0.6u
XBA2P sa ia vdd vdd sg13_hv_pmos w=1u l=0.5u
XBA2N sa ia vss vss sg13_hv_nmos w=1u l=0.6u
XBB2P rb ib vdd vdd sg13_hv_pmos w=1u l=0.5u
XBB2N rb ib vss vss sg13_hv_nmos w=1u l=0.6u

* SR LATCH
XN1P1 q  sa vdd vdd sg13_hv_pmos w=1u l=0.5u
XN1P2 q  qb vdd vdd sg13_hv_pmos w=1u l=0.5u
XN1N1 q  qb n1  vss sg13_hv_nmos w=1u l=0.6u
XN1N2 n1 sa vss vss sg13_hv_nmos w=1u l=0.6u
XN2P1 qb rb vdd vdd sg13_hv_pmos w=1u l=0.5u
XN2P2 qb q  vdd vdd sg13_hv_pmos w=1u l=0.5u
XN2N1 qb q  n2  vss sg13_hv_nmos w=1u l=0.6u
XN2N2 n2 rb vss vss sg13_hv_nmos w=1u l=0.6u

.ends comparator
