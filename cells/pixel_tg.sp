.subckt pixel_tg fd tx pg vss

* The transfer gate stays a schematic cell of its own: the kit cannot draw the photogate that
* abuts it, and any n+ drawn toward pg puts back a junction there, which shows as lag.
* The pg side is given no junction (as, ps near zero, so ad and pd must be given too): a photogate
* abuts the gate with no diffusion, and any capacitance left on pg is drained in subthreshold
* after each transfer. The fd side is what the kit computes for one finger.
* L 1.6 um, because at 0.6 um fd's level reaches pg through drain-induced barrier lowering.
XMtx fd tx pg vss sg13_hv_nmos w=0.6u l=1.6u as=1e-20 ps=1e-14 ad=0.204p pd=1.88u

.ends pixel_tg
