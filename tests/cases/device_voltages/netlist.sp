* two inverters and a capacitor, flattened for benches/device_voltages.tcl
.subckt inv a y vdd vss
xp y a vdd vdd sg13_hv_pmos w=1u l=0.5u
xn y a vss vss sg13_hv_nmos w=1u
+ l=0.5u                         $ a continued line
.ends inv
.subckt pair in out vdd vss
xi1 in mid vdd vss inv
xi2 mid out vdd vss inv
xc mid vss cap_cmim w=1u l=1u
.ends pair
xtop in out vdd 0 pair
vdd vdd 0 3.3
.control
xignored a b c d sg13_hv_nmos
.endc
.end
