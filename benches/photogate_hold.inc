* A photogate's empty well is held by its own gate: between transfers it has no free charge and
* the transfer gate stays cut off. The bench's pg carries only that gate's overlap (about 0.24 fF),
* so pgh (1 = held, from the row lines) ties it through 1 mS to a copy of the transfer gate at tx's
* high level passing 0.1 nA: C n U_T / t for 0.24 fF over the 120 ns window, about the level that
* the released node creeps to. pgh lets pg go only while a pulsed tx is fully high and before the
* signal arrives, so the hold takes no signal charge; the channel charge that the transfer gate
* returns to pg as it closes goes into the hold, where a photogate would add it to the next packet.
vtxr txr 0 {vtx}                 $ tx's high level
vpgd pgd 0 {vdd}                 $ its own supply, so the power bench does not count the copy
XMpgr pgd txr pgr 0 sg13_hv_nmos w=0.6u l=1.6u as=1e-20 ps=1e-14 ad=0.204p pd=1.88u  $ as the pixel's
ipgr pgr 0 100p                  $ 0.1 nA
epgr pgr_b 0 pgr 0 1             $ a buffer: the hold's current does not move the copy
