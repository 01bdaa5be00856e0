.subckt pixel_large_fd_sense fd col rst_b rs vrd vdd vss

* RESET
XMrst fd rst_b vrd vdd sg13_hv_pmos w=0.3u l=1u          $ least width: its channel charge lifts fd

* FOLLOWER AND ROW SELECT
XMsf vdd fd sf vss sg13_hv_nmos w=1u l=0.8u              $ L 0.8: flat gain; a longer gate slows col's settling
XMrs sf rs col vss sg13_hv_nmos w=16u l=0.6u             $ 10 mV drop: a narrower one compresses the gain near reset

* FLOATING DIFFUSION
XCfd fd vss cap_cmim w=1.46u l=1.46u                     $ 20,000 e- at tt with 3 % spare; more costs read noise at slow_hot

* WIRE ESTIMATES
* Metal1 at 0.2 fF/um: 0.085 fF/um to substrate from the kit's Magic extraction rules (area and
* fringe at least width) and about 0.11 fF/um to a neighbour at twice least spacing. Lengths are
* those of the 20 um pixel's floorplan, with fd's devices and MIM side by side.
Cwfd fd vss 0.4f                                         $ 2 um: tx drain, MIM, follower gate, reset drain
Cwsf sf vss 0.2f                                         $ 1 um: follower source to row select drain
Cwcol col vss 0.4f                                       $ 2 um: row select source to the column line
.ends pixel_large_fd_sense
