.subckt col_follower in out vbp vdd vss

* FOLLOWER
* Its n-well is tied to its source, so it has no body effect.
XMf vss in out out sg13_hv_pmos w=40u l=1u ng=4     $ moderate inversion at 17-20 uA: the trim step is unit / gm

* SOURCE
XMs1 out vbp vdd vdd sg13_hv_pmos w=10u l=2u        $ 5 uA a unit, each its own instance for the centroid
XMs2 out vbp vdd vdd sg13_hv_pmos w=10u l=2u
XMs3 out vbp vdd vdd sg13_hv_pmos w=10u l=2u
XMs4 out vbp vdd vdd sg13_hv_pmos w=10u l=2u

.ends col_follower
