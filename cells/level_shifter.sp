.subckt level_shifter in out out_b vdd_lo vdd vss

* COMPLEMENT ON VDD_LO
XI1P inb in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XI1N inb in vss    vss    sg13_lv_nmos w=0.5u l=0.13u

* PULL-DOWNS
* The worst case is sf, 3.6 V, vdd_lo 1.08 V, -40 C: about 0.2 V of overdrive against a fast pmos
* with the full supply, so the nmos is wide and the cross-coupled pmos long and narrow.
XNA a in  vss vss sg13_hv_nmos w=8u l=0.6u          $ drain sees 3.6 V when off
XNB b inb vss vss sg13_hv_nmos w=8u l=0.6u

* CROSS-COUPLED LOADS
XPA a b vdd vdd sg13_hv_pmos w=0.5u l=3u            $ weak: loses to the nmos, lifts 25 fF in a few ns at ss cold
XPB b a vdd vdd sg13_hv_pmos w=0.5u l=3u

* OUTPUT INVERTERS
XOAP out   a vdd vdd sg13_hv_pmos w=3u l=0.5u       $ 50 fF of clock or swap gates in under 2 ns
XOAN out   a vss vss sg13_hv_nmos w=1.5u l=0.6u
XOBP out_b b vdd vdd sg13_hv_pmos w=3u l=0.5u
XOBN out_b b vss vss sg13_hv_nmos w=1.5u l=0.6u

* WIRE ESTIMATES
* Metal1 at 0.2 fF/um, as in the pixel; the cell is about 10 um across.
Cwa a vss 1f                                             $ 5 um
Cwb b vss 1f
Cwout out vss 1f                                         $ 5 um to the cell's edge
Cwoutb out_b vss 1f

.ends level_shifter
