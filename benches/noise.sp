* noise: read noise of the whole column (code 16), as spectra for benches/noise_post.tcl.
* An ESTIMATE: ngspice has no periodic noise analysis, so the clocked readout is represented by
* static operating points: the readout's tracking state (rs high, reset off, tx low, shr and shs
* tracking, cmp_clk and swap low), whose .noise spectrum at col the post script weights by the CDS
* transfer 4 sin^2(pi f tau), tau = 550 ns; then the hold state (shr, shs open), whose spectrum at
* out_s is the column follower's own noise, sampled once by the next stage (integrated unweighted).
* Gain: small-signal, by charge injection (not a transient of rows): vinj drives fd through
* C_inj = 10 aF, a charge C_inj * vinj into fd (its Norton equivalent; the 10 aF to ground adds
* 0.2 % to fd's capacitance). At 30 kHz (above the fd hold's pole, below col's) each node's
* uV per electron is |v(node) / v(inj)| * q / C_inj; fd's gives the effective C_T = q / CG_fd.
* vinj is also the noise runs' input source (their input-referred output is not used).
* DR-11: each noise run is repeated with vbn, vbc and vbp held to AC ground (1 F), the
* difference being the bias lines' share (bias_e in the post script).
* Files written in the run folder (two columns, frequency in Hz and V/sqrt(Hz), no header):
*   noise_col.txt, noise_col_held.txt: col, tracking state (bias lines free, held)
*   noise_out.txt, noise_out_held.txt: out_s, hold state (bias lines free, held)
.include ../cells/readout_core.sp
.include ../cells/column.sp
.include common.inc
.include code16.inc
* KLU breaks .noise in this ngspice
.options sparse
xcol pg tx rst_b rs shr shs iref cmp_clk swap cal_done th t0 t1 t2 t3 t4 dec out_r out_s vdd vdd_lo 0 column
* static row lines: reset off, transfer gate off, both sample-and-holds tracking (altered below)
vrst rst_s 0 {vdd}
vtx tx_s 0 0
vshr shr_s 0 {vdd}
vshs shs_s 0 {vdd}
* charge injection into fd (see above)
vinj inj 0 dc 0 ac 1
cinj inj xcol.xpix.fd 10a
* DC holds of the floating nodes, noiseless (noisy=0), each through a 1 F stage that keeps the
* reference node's noise out above 1e-6 Hz. fd sits at the reset rail vrd (the real reads sit
* 0.1-0.2 V away: the reset lift, the bias charge); 1e11 ohm on its 4.5 fF: a pole near 350 Hz,
* where the CDS weight is 1.5e-6, and a 2 mV offset at a leakage of 20 pA.
rfdr xcol.vrd fdref 1e6 noisy=0
cfdr fdref 0 1
rfdh fdref xcol.xpix.fd 1e11 noisy=0
* pg at its empty level (the rows' 1.7 V), through 1e11 ohm on 5 fF
vpge pgref 0 1.7
rpgh pgref pg 1e11 noisy=0
* hr and hs at col's level when their switches are open (hold run): 1e9 ohm on 1 pF (160 Hz)
rhrr xcol.col hrref 1e6 noisy=0
chrr hrref 0 1
rhrh hrref xcol.xcore.hr 1e9 noisy=0
rhsr xcol.col hsref 1e6 noisy=0
chsr hsref 0 1
rhsh hsref xcol.xcore.hs 1e9 noisy=0
* bias-line holds: 1 aF (nothing) in the free runs, altered to 1 F for the held runs
cbn xcol.vbn 0 1e-18
cbc xcol.vbc 0 1e-18
cbp xcol.vbp 0 1e-18
.control
set num_threads=1
echo "noise: read_e from benches/noise_post.tcl is an ESTIMATE (no periodic noise analysis; CDS weight applied to a tracking-state .noise)"
op
* operating point figures (pixel follower, load units, column follower of out_s and its source)
let i_sf_ua = @n.xcol.xpix.xmsf.nsg13_hv_nmos[ids] * 1e6
let gm_sf_us = @n.xcol.xpix.xmsf.nsg13_hv_nmos[gm] * 1e6
let c_gs_ff = (@n.xcol.xpix.xmsf.nsg13_hv_nmos[cgs] + @n.xcol.xpix.xmsf.nsg13_hv_nmos[cgsol]) * 1e15
let c_gd_ff = (@n.xcol.xpix.xmsf.nsg13_hv_nmos[cgd] + @n.xcol.xpix.xmsf.nsg13_hv_nmos[cgdol] + @n.xcol.xpix.xmsf.nsg13_hv_nmos[cgb]) * 1e15
let gm_load_us = 12 * @n.xcol.xload.xml1.nsg13_hv_nmos[gm] * 1e6
let i_psf_ua = abs(@n.xcol.xcore.xfs.xmf.nsg13_hv_pmos[ids]) * 1e6
let gm_psf_us = @n.xcol.xcore.xfs.xmf.nsg13_hv_pmos[gm] * 1e6
let gm_psrc_us = 4 * @n.xcol.xcore.xfs.xms1.nsg13_hv_pmos[gm] * 1e6
let fd_v = v(xcol.xpix.fd)
let col_v = v(xcol.col)
let out_s_v = v(out_s)
print i_sf_ua gm_sf_us c_gs_ff c_gd_ff gm_load_us i_psf_ua gm_psf_us gm_psrc_us fd_v col_v out_s_v
* small-signal gains by charge injection, tracking state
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
* (a) pixel chain at col, tracking state, 1 Hz to 10 GHz, 20 points a decade
noise v(xcol.col) vinj dec 20 1 10G
setplot previous
wrdata noise_col.txt onoise_spectrum
* (a) again with the bias lines held
alter cbn = 1
alter cbc = 1
alter cbp = 1
noise v(xcol.col) vinj dec 20 1 10G
setplot previous
wrdata noise_col_held.txt onoise_spectrum
* (b) column follower at out_s, switches open: bias lines held, then free
alter vshr dc = 0
alter vshs dc = 0
noise v(out_s) vinj dec 20 1 10G
setplot previous
wrdata noise_out_held.txt onoise_spectrum
alter cbn = 1e-18
alter cbc = 1e-18
alter cbp = 1e-18
noise v(out_s) vinj dec 20 1 10G
setplot previous
wrdata noise_out.txt onoise_spectrum
.endc
.end
