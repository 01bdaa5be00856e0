.subckt sample_hold in hold sh vdd vss

* SWITCH
XMn in sh hold vss sg13_hv_nmos w=1u l=0.6u         $ passes col's low end, 0.7 V
XMp in shb hold vdd sg13_hv_pmos w=2u l=0.5u        $ passes col's top end, where the nmos stops
XMin shb sh vss vss sg13_hv_nmos w=0.5u l=0.6u      $ its delay stays inside the 1 ns edge of sh
XMip shb sh vdd vdd sg13_hv_pmos w=1u l=0.5u

* HOLD CAPACITOR
XC1 hold vss cap_cmim w=12.91u l=12.91u             $ four units of 250 fF for the common centroid
XC2 hold vss cap_cmim w=12.91u l=12.91u
XC3 hold vss cap_cmim w=12.91u l=12.91u
XC4 hold vss cap_cmim w=12.91u l=12.91u

.ends sample_hold
