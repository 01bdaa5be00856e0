comparator: offset in both swap states and the kick, on the column followers and the trim DAC
.include ../cells/sample_hold.sp
.include ../cells/col_follower.sp
.include ../cells/trim_dac.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd_lo}
iref vdd iref 5u
vcolb colb_s 0 {vdd-1.45}
rcolb colb_s colb 1k
xload colb iref vrd vbn vbc vbp vdd 0 col_load

* HELD SAMPLES
* Both sample-and-holds track, as during calibration, each from its own source through 1 kohm.
* vcr is moved by the search below; vcs stays at the column's reset level.
.param vcol='vdd-1.45'
vcr colr_s 0 {vcol}
rcr colr_s colr 1k
vcs cols_s 0 {vcol}
rcs cols_s cols 1k
vsh sh_s 0 {vdd}
rsh sh_s sh 500
xshr colr hr sh vdd 0 sample_hold
xshs cols hs sh vdd 0 sample_hold

* FOLLOWERS, DAC AND NEXT STAGE
xfr hr out_r vbp vdd 0 col_follower
xfs hs out_s vbp vdd 0 col_follower
xdac out_r out_s th t0 t1 t2 t3 t4 vbc vbp vdd 0 trim_dac
xcor out_r 0 cap_cmim w=25.82u l=25.82u
xcos out_s 0 cap_cmim w=25.82u l=25.82u

* COMPARATOR AS IN THE COLUMN
xlsc cmp_clk clk clk_b vdd_lo vdd 0 level_shifter
xlss swap sw sw_b vdd_lo vdd 0 level_shifter
xcmp out_s out_r clk sw sw_b q vbn cal_done vdd_lo vdd 0 comparator
xinv q dec vdd_lo 0 return_inverter
xcdec dec 0 cap_cmim w=2.58u l=2.58u

* LOGIC LINES
* One decision a run, 20 ns after the operating point. A decision 100 ns earlier, as in the
* search, moved no threshold at slow_cold or cross_cold (to 0.001 mV), because the kick recovers
* within about 30 ns.
vck cck 0 pwl(0 0 20n 0 22n {vdd_lo})
vsw csw 0 0
vdn cdn 0 0
vth cth 0 0
vt0 ct0 0 0
vt1 ct1 0 0
vt2 ct2 0 0
vt3 ct3 0 0
vt4 ct4 0 0
xbck cmp_clk cck vdd_lo 0 sg13g2_buf_2
xbsw swap csw vdd_lo 0 sg13g2_buf_2
xbdn cal_done cdn vdd_lo 0 sg13g2_buf_2
xbth th cth vdd_lo 0 sg13g2_buf_2
xbt0 t0 ct0 vdd_lo 0 sg13g2_buf_2
xbt1 t1 ct1 vdd_lo 0 sg13g2_buf_2
xbt2 t2 ct2 vdd_lo 0 sg13g2_buf_2
xbt3 t3 ct3 vdd_lo 0 sg13g2_buf_2
xbt4 t4 ct4 vdd_lo 0 sg13g2_buf_2

.csparam vlo={vdd_lo}
.csparam vc0={vcol}
.control
set num_threads=1
save out_r out_s q
* Values that outlive a run are kept as variables: every run's plot is destroyed after it.
let h = vlo / 2
set hl = $&h
set wdiff = 0
set wkick = 0
set wkdiff = 0
set first = 1

foreach code 16 2 30

  * DAC CODE
  let c = $code
  let v0 = (floor(c / 1) - 2 * floor(c / 2)) * vlo
  let v1 = (floor(c / 2) - 2 * floor(c / 4)) * vlo
  let v2 = (floor(c / 4) - 2 * floor(c / 8)) * vlo
  let v3 = (floor(c / 8) - 2 * floor(c / 16)) * vlo
  let v4 = floor(c / 16) * vlo
  alter @vt0[dc] = $&v0
  alter @vt1[dc] = $&v1
  alter @vt2[dc] = $&v2
  alter @vt3[dc] = $&v3
  alter @vt4[dc] = $&v4

  * BALANCE POINT
  * Two operating points give the source level at which out_r meets out_s, and the gain to it.
  alter @vsw[dc] = 0
  alter @vcr[dc] = $&vc0
  let xb = vc0 + 0.01
  set xb_s = $&xb
  op
  let da = v(out_r) - v(out_s)
  set da_s = $&da
  alter @vcr[dc] = $xb_s
  op
  let db = v(out_r) - v(out_s)
  let g = (db - $da_s) / 0.01
  let x0 = vc0 - $da_s / g
  set x0_s = $&x0
  set g_s = $&g
  destroy all

  foreach state 0 1
    let vs = $state * vlo
    alter @vsw[dc] = $&vs

    * SEARCH WINDOW
    * The first search spans 12 mV; the others start from its threshold (sign turned over in
    * the swapped state) and span 2 mV. Each ends within about 0.03 mV.
    if $first = 1
      let lo = $x0_s - 0.006
      let hi = $x0_s + 0.006
      let nrun = 9
    else
      let dp = $d0_s
      if $state = 1
        let dp = -dp
      end
      let lo = $x0_s + dp / $g_s - 0.001
      let hi = $x0_s + dp / $g_s + 0.001
      let nrun = 6
    end
    set lo_s = $&lo
    set hi_s = $&hi
    set nrun_s = $&nrun
    set dlo_s = 1
    set dhi_s = 1
    set kick_s = 0
    set kdiff_s = 0

    * SEARCH
    * q is 1 when out_s is above out_r with swap low, and when out_r is above out_s with it high.
    let k = 0
    while k lt $nrun_s
      let x = ($lo_s + $hi_s) / 2
      set x_s = $&x
      alter @vcr[dc] = $&x
      tran 1n 50n
      meas tran qq find v(q) at=48n
      meas tran r0 find v(out_r) at=19n
      meas tran s0 find v(out_s) at=19n
      meas tran rmin min v(out_r) from=20n to=50n
      meas tran smin min v(out_s) from=20n to=50n
      let dd = r0 - s0
      let kr = (r0 - rmin) * 1e3
      let ks = (s0 - smin) * 1e3
      let kmax = kr
      if ks gt kr
        let kmax = ks
      end
      let kd = abs(kr - ks)
      set kick_s = $&kmax
      set kdiff_s = $&kd
      let above = qq lt $hl
      if $state = 1
        let above = qq gt $hl
      end
      if above
        set hi_s = $x_s
        set dhi_s = $&dd
      else
        set lo_s = $x_s
        set dlo_s = $&dd
      end
      destroy all
      let k = k + 1
    end

    * THRESHOLD
    let dlo = $dlo_s
    let dhi = $dhi_s
    if (dlo = 1) | (dhi = 1)
      echo "comparator: code $code swap $state: the search did not bracket the threshold"
    else
      let t = (dlo + dhi) / 2
      if $first = 1
        set d0_s = $&t
        set first = 0
      end
      let t_mv = t * 1e3
      if $state = 1
        let t_mv = -t_mv
      end
      set off{$state}_s = $&t_mv
    end
    if $kick_s gt $wkick
      set wkick = $kick_s
    end
    if $kdiff_s gt $wkdiff
      set wkdiff = $kdiff_s
    end
  end

  * RESULTS AT THIS CODE
  let o0 = $off0_s
  let o1 = $off1_s
  let diff = o0 - o1
  echo "comparator: code $code offset_sw0 $&o0 mV offset_sw1 $&o1 mV difference $&diff mV"
  if abs(diff) gt abs($wdiff)
    set wdiff = $&diff
  end
  if $code = 16
    set o0_16 = $&o0
    set o1_16 = $&o1
  end
  unset off0_s off1_s
end

* RESULTS
* The offsets are the comparator's own at code 16 (positive input above by that much to flip),
* with out_r - out_s at the threshold turned over in the swapped state; the difference is the
* largest of the three codes'. The kick is the largest dip of out_r or out_s within 30 ns of the
* clock's rise, and the kick's difference between them.
let offset_sw0_mv = $o0_16
let offset_sw1_mv = $o1_16
let offset_diff_mv = abs($wdiff)
let kick_mv = $wkick
let kick_diff_mv = $wkdiff
print offset_sw0_mv offset_sw1_mv offset_diff_mv kick_mv kick_diff_mv
.endc
.end
