.subckt pixel_sense fd col rst_b rs vrd vdd vss

* RESET
XMrst fd rst_b vrd vdd sg13_hv_pmos w=0.3u l=1u          $ least width: its channel charge lifts fd

* FOLLOWER AND ROW SELECT
XMsf vdd fd sf vss sg13_hv_nmos w=1u l=0.6u              $ L 0.6: col settles within 0.5 mV at slow_hot; 0.7 leaves too little
XMrs sf rs col vss sg13_hv_nmos w=16u l=0.6u             $ 10 mV drop: a narrower one compresses the gain near reset

* FLOATING DIFFUSION
* fd's capacitor is an hv nmos gate held in inversion (source, drain and body on vss): fd stays
* 2 V or more above its threshold, where its gate capacitance moves by about 1 % over the swing.
* With the 0.8 um follower the drawn fd alone gave a C_T of 2.1 fF, which puts col too low after a
* 10k e- row, and the kit's least MIM with its plate and stack 5.0 fF, which makes the full well
* the large-fd pixel's, so neither sets it.
XMcfd vss fd vss vss sg13_hv_nmos w=0.5u l=0.5u          $ C_T 3.5 fF extracted: 38 uV/e- at the column, 13,000 e- of full well

.ends pixel_sense
