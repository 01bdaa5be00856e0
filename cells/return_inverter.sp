.subckt return_inverter in out vdd_lo vss

* Thick oxide only, because q swings to the full supply.
XP out in vdd_lo vdd_lo sg13_hv_pmos w=2u l=0.5u    $ wide: its |Vgs| is only vdd_lo, 1.08 V at -40 C
XN out in vss    vss    sg13_hv_nmos w=1u l=0.6u
Cwout out vss 1f                                         $ 5 um of Metal1 to the cell's edge, 0.2 fF/um

.ends return_inverter
