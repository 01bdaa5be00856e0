.subckt pixel_large_fd_sense fd col rst_b rs vrd vdd vss

* RESET
XMrst fd rst_b vrd vdd sg13_hv_pmos w=0.3u l=1u          $ least width: its channel charge lifts fd

* FOLLOWER AND ROW SELECT
XMsf vdd fd sf vss sg13_hv_nmos w=1u l=0.8u              $ L 0.8: settles within 0.33 mV at slow_hot; a shorter gate lowers the full well
XMrs sf rs col vss sg13_hv_nmos w=16u l=0.6u             $ 10 mV drop: a narrower one compresses the gain near reset

* FLOATING DIFFUSION
XCfd vss fd cap_cmim w=1.28u l=1.28u                     $ 20,000 e- at tt with 3 % spare, extracted

.ends pixel_large_fd_sense
