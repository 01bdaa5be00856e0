* comparator: input swap, NMOS-input StrongARM latch with a current-limited tail, NAND SR latch.
* All devices sg13_hv (thick oxide) on vdd (3.0-3.6 V).
*   inp, inn : inputs (out_r, out_s), common mode 2.3-3.25 V, from 1 pF-loaded followers
*   clk      : vdd-level clock; low = precharge (outputs of the StrongARM at vdd, SR latch holds),
*              high = evaluate (tail on, decision latched into q)
*   sw, sw_b : vdd-level swap control. sw = 0 (sw_b = 1): inp -> positive input, inn -> negative input.
*              sw = 1 (sw_b = 0): inp -> negative input, inn -> positive input.
*   q        : q = 1 (vdd) when the positive input is above the negative one; with sw = 0, q = 1 means
*              inp > inn. q holds its value through precharge, until the next evaluation.
*   vbn      : gate of the column's unit nmos sink (W=2u L=4u carries 1.25 uA)
.subckt comparator inp inn clk sw sw_b q vbn cal_done vdd_lo vdd vss

* --- swap: hv pmos pass gates; inputs at 2.3-3.25 V give |Vgs| >= 2.3 V when on, so pmos pass them
* with no threshold loss; gate sees the full supply: L = 0.5u. W=4u keeps the on resistance small
* beside the 5 kOhm follower output; no DC current flows through them, so they add no offset.
* n-well at vdd.
XS1 pos sw   inp vdd sg13_hv_pmos w=4u l=0.5u   $ straight, on when sw = 0
XS2 neg sw   inn vdd sg13_hv_pmos w=4u l=0.5u   $ straight, on when sw = 0
XS3 neg sw_b inp vdd sg13_hv_pmos w=4u l=0.5u   $ swapped, on when sw = 1 (sw_b = 0)
XS4 pos sw_b inn vdd sg13_hv_pmos w=4u l=0.5u   $ swapped, on when sw = 1 (sw_b = 0)

* --- input pair: 24u x 2u = 48 um^2 each (>= 25 um^2): kit Avt 7 mV um gives sigma(Vth) 1.0 mV each,
* 1.43 mV for the pair; W/L = 12 at 15 uA a side puts it near 0.15 V overdrive (gm/Id about 10), so
* the current-factor mismatch stays small beside the threshold term.
* Gate-drain sees up to 3.25 V when the drain falls to 0 after a decision: L >= 0.6u anyway.
XM1 xa pos cs vss sg13_hv_nmos w=24u l=2u
XM2 xb neg cs vss sg13_hv_nmos w=24u l=2u

* --- tail: clk switch, then 24 unit sinks from vbn (24 x 1.25 uA = 30 uA). The current limit, not the
* input common mode, sets the pair's overdrive. Switch on the drain side, so the units stay biased.
XMT cs clk tl vss sg13_hv_nmos w=2u l=0.6u      $ switch; gate takes clk (full supply): L = 0.6u
XU1  tl vbn vss vss sg13_hv_nmos w=2u l=4u      $ unit sink, 1.25 uA (the column's unit)
XU2  tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU3  tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU4  tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU5  tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU6  tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU7  tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU8  tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU9  tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU10 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU11 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU12 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU13 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU14 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU15 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU16 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU17 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU18 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU19 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU20 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU21 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU22 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU23 tl vbn vss vss sg13_hv_nmos w=2u l=4u
XU24 tl vbn vss vss sg13_hv_nmos w=2u l=4u

* --- cross-coupled latch: gates swing rail to rail: nmos L = 0.6u, pmos L = 0.5u.
* nmos 8u x 0.6u (4.8 um^2, sigma(Vth) 3.2 mV each) and pmos 4u x 0.5u: their offset is divided by
* the pair's gain before regeneration starts.
XM3 oa ob xa vss sg13_hv_nmos w=8u l=0.6u
XM4 ob oa xb vss sg13_hv_nmos w=8u l=0.6u
XM5 oa ob vdd vdd sg13_hv_pmos w=4u l=0.5u
XM6 ob oa vdd vdd sg13_hv_pmos w=4u l=0.5u

* --- precharge to vdd while clk is low (outputs and pair drains, so no memory of the last decision);
* gate sees the full supply: L = 0.5u; 1u is enough to restore about 100 fF in a few ns.
XP1 oa clk vdd vdd sg13_hv_pmos w=1u l=0.5u
XP2 ob clk vdd vdd sg13_hv_pmos w=1u l=0.5u
XP3 xa clk vdd vdd sg13_hv_pmos w=1u l=0.5u
XP4 xb clk vdd vdd sg13_hv_pmos w=1u l=0.5u

* --- output buffers: two inverters a side. The first inverter's input load depends on oa (ob) alone,
* never on the state of the SR latch, so both StrongARM outputs see the same capacitance whatever
* q holds (driving the NAND gates directly, the latch's state unbalanced the outputs and gave a
* history-dependent offset above 0.3 mV). Small devices at the rated lengths.
XBA1P ia  oa  vdd vdd sg13_hv_pmos w=1u l=0.5u
XBA1N ia  oa  vss vss sg13_hv_nmos w=1u l=0.6u
XBB1P ib  ob  vdd vdd sg13_hv_pmos w=1u l=0.5u
XBB1N ib  ob  vss vss sg13_hv_nmos w=1u l=0.6u
XBA2P sa  ia  vdd vdd sg13_hv_pmos w=1u l=0.5u   $ sa follows oa: low = set
XBA2N sa  ia  vss vss sg13_hv_nmos w=1u l=0.6u
XBB2P rb  ib  vdd vdd sg13_hv_pmos w=1u l=0.5u   $ rb follows ob: low = reset
XBB2N rb  ib  vss vss sg13_hv_nmos w=1u l=0.6u

* --- NAND SR latch on vdd: sa falls (positive input higher) -> q = 1; rb falls -> q = 0; both high
* (precharge) -> hold. Small gates at the rated lengths.
XN1P1 q  sa  vdd vdd sg13_hv_pmos w=1u l=0.5u   $ q = nand(sa, qb)
XN1P2 q  qb  vdd vdd sg13_hv_pmos w=1u l=0.5u
XN1N1 q  qb  n1  vss sg13_hv_nmos w=1u l=0.6u
XN1N2 n1 sa  vss vss sg13_hv_nmos w=1u l=0.6u
XN2P1 qb rb  vdd vdd sg13_hv_pmos w=1u l=0.5u   $ qb = nand(rb, q)
XN2P2 qb q   vdd vdd sg13_hv_pmos w=1u l=0.5u
XN2N1 qb q   n2  vss sg13_hv_nmos w=1u l=0.6u
XN2N2 n2 rb  vss vss sg13_hv_nmos w=1u l=0.6u
.ends comparator
