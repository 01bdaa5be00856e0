.subckt pixel_sense fd col rst_b rs vrd vdd vss

* RESET
XMrst fd rst_b vrd vdd sg13_hv_pmos w=0.3u l=1u          $ least width: its channel charge lifts fd

* FOLLOWER AND ROW SELECT
XMsf vdd fd sf vss sg13_hv_nmos w=1u l=0.8u              $ L 0.8: flat gain; a longer gate slows col's settling
XMrs sf rs col vss sg13_hv_nmos w=16u l=0.6u             $ 10 mV drop: a narrower one compresses the gain near reset

* FLOATING DIFFUSION
* fd has no capacitor of its own. Its drawn wire, the junctions and the follower's gate give a C_T
* of about 2.1 fF at tt (extracted), and the kit's least MIM would bring the full well up to the
* large-fd pixel's.

.ends pixel_sense
