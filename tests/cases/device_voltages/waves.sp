* the nodes of netlist.sp driven by sources alone: every largest difference lies on a breakpoint
vdd vdd 0 3.3
vin in 0 pwl(0 0 1n 3.6 2n 0 3n 0 4n 0)
vmid xtop.mid 0 pwl(0 3.3 1n 3.3 2n 3.3 3n -0.5 4n 3.3)
vout out 0 pwl(0 0 1n 0 2n 0 3n 0 4n 1.0)
.tran 0.1n 4n
.control
run
write waves.raw
.endc
.end
