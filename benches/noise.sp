* noise: read noise of the whole column at code 16, as spectra for benches/noise_post.tcl
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
.options sparse
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column

* ROW LINES
* Reset off, transfer gate off; one sample-and-hold tracks at a time, as at its own sampling
* instant (altered below).
vrst rst_s 0 {vdd}
vtx tx_s 0 0
vpgh pgh 0 1
vshr shr_s 0 0
vshs shs_s 0 {vdd}
.csparam vdd_v={vdd}

* CHARGE INJECTION
* 10 aF from vinj into fd puts a charge of 10 aF x vinj on it (0.2 % more capacitance on fd), so a
* node's gain is |v(node) / v(inj)| q / 10 aF. vinj is also the noise runs' nominal input.
vinj inj 0 dc 0 ac 1
cinj inj xcol.xpix.fd 10a

* DC HOLDS
* The floating nodes are held by noiseless resistors through 1 F stages. fd: 1e11 ohm on about
* 4 fF, a pole near 400 Hz where the CDS weight is 2e-6. pg: held at its empty level as between
* rows (benches/common.inc; a behavioural source has no noise). hr and hs: col's level while their
* switch is open.
rfdr xcol.vrd fdref 1e6 noisy=0
cfdr fdref 0 1
rfdh fdref xcol.xpix.fd 1e11 noisy=0
rhrr xcol.col hrref 1e6 noisy=0
chrr hrref 0 1
rhrh hrref xcol.xcore.hr 1e9 noisy=0
rhsr xcol.col hsref 1e6 noisy=0
chsr hsref 0 1
rhsh hsref xcol.xcore.hs 1e9 noisy=0

* FOLLOWER COPY
* The drawn pixel's devices carry the extraction's numbers, not their schematic names, so the
* follower's small-signal figures are read on a copy of its device (cells/pixel_sense.sp) held at
* the follower's own terminal voltages. The copy's current must equal the column load's, which
* holds in nominal runs only: under mismatch the copy draws its own offset. The two pixels'
* followers differ in gate length.
vsfd sfd 0 0
vsfg sfg 0 0
vsfs sfs 0 0
.if (large_fd == 1)
XMsfc sfd sfg sfs 0 sg13_hv_nmos w=1u l=0.8u             $ cells/pixel_large_fd_sense.sp
.else
XMsfc sfd sfg sfs 0 sg13_hv_nmos w=1u l=0.6u             $ cells/pixel_sense.sp
.endif

* BIAS-LINE HOLDS
* 1 aF (nothing) in the free runs, 1 F in the held runs: the difference is the bias lines' share.
cbn xcol.vbn 0 1e-18
cbc xcol.vbc 0 1e-18
cbp xcol.vbp 0 1e-18

.control
set num_threads=1
echo "noise: read_e is an ESTIMATE: the CDS weight is applied to .noise of each sampling state"
echo "noise: the 5 uA reference is noiseless here; iref_e_per_pa gives the read noise its own density adds"

* OPERATING POINT
* The signal-sample state: shs tracks, shr holds.
op
let sf_d = v(vdd)
let sf_g = v(xcol.xpix.fd)
let sf_s = v(xcol.xpix.xsense.sf)
alter vsfd dc = $&sf_d
alter vsfg dc = $&sf_g
alter vsfs dc = $&sf_s
op
let i_load_ua = @n.xcol.xload.xmlc.nsg13_hv_nmos[ids] * 1e6
let i_sf_ua = @n.xmsfc.nsg13_hv_nmos[ids] * 1e6
if abs(i_sf_ua / i_load_ua - 1) > 0.01
  echo "noise: the follower copy passes $&i_sf_ua uA, the column load $&i_load_ua uA"
  quit 1
end
let gm_sf_us = @n.xmsfc.nsg13_hv_nmos[gm] * 1e6
let c_gs_ff = (@n.xmsfc.nsg13_hv_nmos[cgs] + @n.xmsfc.nsg13_hv_nmos[cgsol]) * 1e15
let c_gd_ff = (@n.xmsfc.nsg13_hv_nmos[cgd] + @n.xmsfc.nsg13_hv_nmos[cgdol] + @n.xmsfc.nsg13_hv_nmos[cgb]) * 1e15
let gm_load_us = 20 * @n.xcol.xload.xml1.nsg13_hv_nmos[gm] * 1e6
let fd_v = v(xcol.xpix.fd)
let col_v = v(xcol.col)
let out_s_v = v(out_s)
print i_sf_ua i_load_ua gm_sf_us c_gs_ff c_gd_ff gm_load_us fd_v col_v out_s_v

* GAINS
ac lin 1 30k 30k
let qe_v = 1.602176634e-19 / 10e-18
let uv_per_e_fd = mag(v(xcol.xpix.fd) / v(inj)) * qe_v * 1e6
let uv_per_e_col = mag(v(xcol.col) / v(inj)) * qe_v * 1e6
let uv_per_e_hs = mag(v(xcol.xcore.hs) / v(inj)) * qe_v * 1e6
let uv_per_e_out = mag(v(out_s) / v(inj)) * qe_v * 1e6
let c_t_ff = 1.602176634e-19 / (uv_per_e_fd * 1e-6) * 1e15
let a_sf = uv_per_e_col / uv_per_e_fd
let a_sh = uv_per_e_hs / uv_per_e_col
let a_psf = uv_per_e_out / uv_per_e_hs
print uv_per_e_fd uv_per_e_col uv_per_e_hs uv_per_e_out c_t_ff a_sf a_sh a_psf

* REFERENCE TRANSFER
* col per ampere of noise on the 5 uA reference, for the post script's iref_e_per_pa
alter @vinj[acmag] = 0
alter @iref[acmag] = 1
ac dec 20 1 10G
wrdata iref_col.txt mag(v(xcol.col))
alter @iref[acmag] = 0
alter @vinj[acmag] = 1

* PIXEL CHAIN, SIGNAL SAMPLE
noise v(xcol.col) vinj dec 20 1 10G
setplot previous
wrdata noise_col_s.txt onoise_spectrum
alter cbn = 1
alter cbc = 1
alter cbp = 1
noise v(xcol.col) vinj dec 20 1 10G
setplot previous
wrdata noise_col_s_held.txt onoise_spectrum

* PIXEL CHAIN, RESET SAMPLE
alter vshr dc = $&vdd_v
alter vshs dc = 0
noise v(xcol.col) vinj dec 20 1 10G
setplot previous
wrdata noise_col_r_held.txt onoise_spectrum
alter cbn = 1e-18
alter cbc = 1e-18
alter cbp = 1e-18
noise v(xcol.col) vinj dec 20 1 10G
setplot previous
wrdata noise_col_r.txt onoise_spectrum

* COLUMN FOLLOWER
* Both switches open: out_s carries the follower's own noise, sampled once by the next stage.
alter vshr dc = 0
noise v(out_s) vinj dec 20 1 10G
setplot previous
wrdata noise_out.txt onoise_spectrum
alter cbn = 1
alter cbc = 1
alter cbp = 1
noise v(out_s) vinj dec 20 1 10G
setplot previous
wrdata noise_out_held.txt onoise_spectrum
.endc
.end
