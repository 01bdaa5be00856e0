.subckt pixel pg col tx rst_b rs vrd vdd vss

* TRANSFER GATE
* The pg side is given no junction (as, ps near zero, so ad and pd must be given too): a photogate
* abuts the gate with no diffusion, and any capacitance left on pg is drained in subthreshold
* after each transfer, which shows as lag. The fd side is what the kit computes for one finger.
* L 1.6 um, because at 0.6 um fd's level reaches pg through drain-induced barrier lowering.
XMtx fd tx pg vss sg13_hv_nmos w=0.6u l=1.6u as=1e-20 ps=1e-14 ad=0.204p pd=1.88u

* RESET
XMrst fd rst_b vrd vdd sg13_hv_pmos w=0.3u l=1u          $ least width: its channel charge lifts fd

* FOLLOWER AND ROW SELECT
XMsf vdd fd sf vss sg13_hv_nmos w=1u l=0.8u              $ L 0.8: flat gain; a longer gate slows col's settling
XMrs sf rs col vss sg13_hv_nmos w=16u l=0.6u             $ 10 mV drop: a narrower one compresses the gain near reset

* FLOATING DIFFUSION
XCfd fd vss cap_cmim w=1.14u l=1.14u                     $ the kit's least MIM

* WIRE ESTIMATES
* Metal1 at 0.2 fF/um: 0.085 fF/um to substrate from the kit's Magic extraction rules (area and
* fringe at least width) and about 0.11 fF/um to a neighbour at twice least spacing. Lengths are
* those of the 20 um pixel's floorplan, with fd's devices and MIM side by side.
Cwfd fd vss 0.4f                                         $ 2 um: tx drain, MIM, follower gate, reset drain
Cwsf sf vss 0.2f                                         $ 1 um: follower source to row select drain
Cwcol col vss 0.4f                                       $ 2 um: row select source to the column line
.ends pixel
