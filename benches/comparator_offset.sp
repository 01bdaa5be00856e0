comparator alone: trip point with the swap straight and swapped, inputs from the column's followers
.include ../cells/col_load.sp
.include ../cells/col_follower.sp
.include ../cells/level_shifter.sp
.include ../cells/return_inverter.sp

* SUPPLIES AND BIAS
* col_load gives vbn to the comparator and vbp to the followers, as in the column.
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd_lo}
iref vdd iref 5u
vcolb colb_s 0 {vdd-1.45}
rcolb colb_s colb 1k
xload colb iref vrd vbn vbc vbp vdd 0 col_load

* INPUTS
* Two column followers from held levels at the column's reset level, each with its 1 pF next
* stage, so the comparator sees the column's common mode and source impedance. vgp is moved by
* the search below.
.param vcol='vdd-1.45'
vgp gp 0 {vcol}
vgn gn 0 {vcol}
xfp gp inp vbp vdd 0 col_follower
xfn gn inn vbp vdd 0 col_follower
xcp inp 0 cap_cmim w=25.82u l=25.82u
xcn inn 0 cap_cmim w=25.82u l=25.82u

* COMPARATOR AS IN THE COLUMN
xlsc cmp_clk clk clk_b vdd_lo vdd 0 level_shifter
xlss swap sw sw_b vdd_lo vdd 0 level_shifter
xcmp inp inn clk sw sw_b q vbn cal_done vdd_lo vdd 0 comparator
xinv q dec vdd_lo 0 return_inverter
xcdec dec 0 cap_cmim w=2.58u l=2.58u

* LOGIC LINES
* One decision a run, 20 ns after the operating point.
vck cck 0 pwl(0 0 20n 0 22n {vdd_lo})
vsw csw 0 0
vdn cdn 0 0
xbck cmp_clk cck vdd_lo 0 sg13g2_buf_2
xbsw swap csw vdd_lo 0 sg13g2_buf_2
xbdn cal_done cdn vdd_lo 0 sg13g2_buf_2

.csparam vlo={vdd_lo}
.csparam vdd_v={vdd}
.csparam vc0={vcol}
.control
set num_threads=1
save inp inn q
let h = vdd_v / 2
set hl = $&h

* BALANCE POINT
* Two operating points give the gate level at which inp meets inn, and the followers' gain.
let xb = vc0 + 0.01
set xb_s = $&xb
op
let da = v(inp) - v(inn)
set da_s = $&da
alter @vgp[dc] = $xb_s
op
let db = v(inp) - v(inn)
let g = (db - $da_s) / 0.01
let x0 = vc0 - $da_s / g
set x0_s = $&x0
destroy all

foreach state 0 1
  let vs = $state * vlo
  alter @vsw[dc] = $&vs

  * SEARCH
  * Bisection over 20 mV at the followers' gates in 13 runs, to about 0.003 mV. q is high when inp is above
  * inn with the swap straight, and when inn is above inp with it swapped.
  let lo = $x0_s - 0.01
  let hi = $x0_s + 0.01
  set lo_s = $&lo
  set hi_s = $&hi
  set dlo_s = 1
  set dhi_s = 1
  let k = 0
  while k lt 13
    let x = ($lo_s + $hi_s) / 2
    set x_s = $&x
    alter @vgp[dc] = $&x
    tran 0.2n 45n
    meas tran qq find v(q) at=44n
    meas tran p0 find v(inp) at=19n
    meas tran n0 find v(inn) at=19n
    let dd = p0 - n0
    let above = qq gt $hl
    if $state = 1
      let above = qq lt $hl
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
  * inp - inn at the trip point, turned over in the swapped state, so both are the comparator's
  * own offset. An end that never moved means the window did not hold the threshold.
  let dlo = $dlo_s
  let dhi = $dhi_s
  if (dlo = 1) | (dhi = 1)
    echo "comparator_offset: swap $state: the search did not bracket the threshold"
  else
    let t_mv = (dlo + dhi) / 2 * 1e3
    if $state = 1
      let t_mv = -t_mv
    end
    set off{$state}_s = $&t_mv
  end
end

* RESULTS
let offset_straight_mv = $off0_s
let offset_swapped_mv = $off1_s
let offset_worst_mv = abs(offset_straight_mv)
if abs(offset_swapped_mv) gt offset_worst_mv
  let offset_worst_mv = abs(offset_swapped_mv)
end
print offset_straight_mv offset_swapped_mv offset_worst_mv
.endc
.end
