* pixel_fd_gain: fd-referred conversion gain of the base and larger-fd pixels, each on its own column load
.include ../cells/pixel_tg.sp
.include ../cells/pixel.sp
.include ../cells/pixel_large_fd.sp
.include ../cells/col_load.sp
.param vtx='vdd-0.6'
vdd vdd 0 {vdd}

* ROW LINES
* Each through 1 kohm into 0.5 pF with 2 ns edges, as in the column benches. Reset and tx high
* from the start empty both photogates into fd, then a dark row and a row of 2,000 e-.
vrst rst_s 0 pwl( 0n 0 1300n 0 1302n {vdd} 2398n {vdd} 2400n 0 2500n 0 2502n {vdd} )
vtx tx_s 0 pwl( 0n {vtx} 650n {vtx} 652n 0 1720n 0 1722n {vtx} 1850n {vtx} 1852n 0 2920n 0
+ 2922n {vtx} 3050n {vtx} 3052n 0 )
vpgh pgh 0 pwl( 0n 1 1725.5n 1 1726n 0 1848.5n 0 1849n 1 2925.5n 1 2926n 0 3048.5n 0 3049n 1 )
vrs rs_s 0 {vdd}
rrst rst_s rst_b 1k
xcrst rst_b 0 cap_cmim w=18.26u l=18.26u
rtx tx_s tx 1k
xctx tx 0 cap_cmim w=18.26u l=18.26u
rrs rs_s rs 1k
xcrs rs 0 cap_cmim w=18.26u l=18.26u

* PHOTOGATE HOLDS
* One copy of the transfer gate holds both photogates between transfers.
.include photogate_hold.inc
bpgh pg pgr_b i = 1m * v(pgh) * (v(pg) - v(pgr_b))
bpghl pgl pgr_b i = 1m * v(pgh) * (v(pgl) - v(pgr_b))

* COLUMNS
* Each pixel drives its own column: load, reset rail and the 2 pF of the array's other pixels.
xpix pg col tx rst_b rs vrd vdd 0 pixel
iref vdd iref 5u
xload col iref vrd vbn vbc vbp vdd 0 col_load
xcline col 0 cap_cmim w=36.51u l=36.51u
xpixl pgl coll tx rst_b rs vrdl vdd 0 pixel_large_fd
irefl vdd irefl 5u
xloadl coll irefl vrdl vbnl vbcl vbpl vdd 0 col_load
xclinel coll 0 cap_cmim w=36.51u l=36.51u

* CHARGE
* 2,000 e- out of each pg in a 10 ns pulse while tx is high (current out of the node is
* electrons in).
ipg pg 0 pwl( 0n 0 2927n 0 2928n 3.20435e-08 2937n 3.20435e-08 2938n 0 )
ipgl pgl 0 pwl( 0n 0 2927n 0 2928n 3.20435e-08 2937n 3.20435e-08 2938n 0 )

.tran 1n 3.5u
.control
set num_threads=1
save xpix.fd xpixl.fd
run

* STEPS ON FD
* The dark row's step (the transfer gate's own feedthrough and injection) is taken from the lit
* row's, so only the 2,000 e- remain.
meas tran fd_dark_pre find v(xpix.fd) at=1.699u
meas tran fd_dark_post find v(xpix.fd) at=2.249u
meas tran fd_lit_pre find v(xpix.fd) at=2.899u
meas tran fd_lit_post find v(xpix.fd) at=3.449u
meas tran lfd_dark_pre find v(xpixl.fd) at=1.699u
meas tran lfd_dark_post find v(xpixl.fd) at=2.249u
meas tran lfd_lit_pre find v(xpixl.fd) at=2.899u
meas tran lfd_lit_post find v(xpixl.fd) at=3.449u
let fd_uv_per_e = ((fd_lit_pre - fd_lit_post) - (fd_dark_pre - fd_dark_post)) / 2000 * 1e6
let large_fd_uv_per_e = ((lfd_lit_pre - lfd_lit_post) - (lfd_dark_pre - lfd_dark_post)) / 2000 * 1e6
print fd_dark_pre fd_lit_pre lfd_dark_pre lfd_lit_pre
print fd_uv_per_e large_fd_uv_per_e
.endc
.end
