div_range: feedback divider chain over the VCO range, restart latency
* ----------------------------------------------------------------------------
* div_range.sp  --  divide-by-50 chain over 2.2 to 2.9 GHz
* ----------------------------------------------------------------------------

.param fin  = 2.5e9
.param trel = 5.13n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd_div2   vdd_div2   0  {vdd}
vdd_conv   vdd_conv   0  {vdd}
vdd_first  vdd_first  0  {vdd}
vdd_second vdd_second 0  {vdd}
vdd_pfd    vdd_pfd    0  {vdd}

idiv2  vdd_div2  ib_div2  20u
rdiv2  vdd_div2  ib_div2  1meg
iconv  vdd_conv  ib_conv  20u
rconv  vdd_conv  ib_conv  1meg

* ----------------------------------------------------------------------------
* VCO buffer stand-in
* ----------------------------------------------------------------------------
* CML output at vdd - 0.25 V behind 600 ohm, each side also loaded by its LO
* port. The open-circuit swing is 0.38 V peak-to-peak, which leaves about
* 0.3 V at the divider pins at 2.9 GHz.
vlop  lo_src_p  0  dc {vdd - 0.25} sin({vdd - 0.25} 0.19 {fin} 0 0 0)
vlon  lo_src_n  0  dc {vdd - 0.25} sin({vdd - 0.25} 0.19 {fin} 0 0 180)
rlop  lo_src_p  lo_p  600
rlon  lo_src_n  lo_n  600
clop  lo_p  0  50f
clon  lo_n  0  50f

* divider reset from a standard-cell buffer stand-in
vrst  rst_src  0  pwl(0 {vdd} {trel} {vdd} {trel + 100p} 0)
rrst  rst_src  div_rst  1k

* ----------------------------------------------------------------------------
* Chain and its loads
* ----------------------------------------------------------------------------
xdiv2    lo_p lo_n half_p half_n ib_div2 vdd_div2 0   div2
xconv    half_p half_n clock ib_conv vdd_conv 0       cml2cmos
xfirst   clock div_rst div10 vdd_first 0              div5
xsecond  div10 div_rst fb vdd_second 0                div5

* calibration counter bridge on div10
cbridge  div10  0  2f

* detector as the feedback load, parked in hold
xpfd     0 fb vdd_pfd up upb dn dnb vdd_pfd 0       pfd

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Every node gets 1 Gohm to ground, because without it the operating point
* of the TSPC stages has no solution at the cold corner.
.option method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
save vdd_div2 lo_p lo_n half_p half_n clock div10 fb div_rst vdd_div2#branch vdd_conv#branch vdd_first#branch vdd_second#branch

* 2.2 GHz, released at once
alterparam fin = 2.2e9
alterparam trel = 1n
reset
tran 5p 52n
let half = 0.5 * v(vdd_div2)[0]
let fb_first = 0
let fb_second = 0
meas tran fb_first when v(fb)=$&half rise=1
meas tran fb_second when v(fb)=$&half rise=2
if fb_second > fb_first
  let ratio_2g2 = (fb_second - fb_first) * 2.2e9
  echo "ratio_2g2 = $&ratio_2g2"
else
  echo "div_range: fewer than two feedback edges at 2.2 GHz"
end

* 2.9 GHz, released at once
alterparam fin = 2.9e9
alterparam trel = 1n
reset
tran 5p 40n
let half = 0.5 * v(vdd_div2)[0]
let fb_first = 0
let fb_second = 0
meas tran fb_first when v(fb)=$&half rise=1
meas tran fb_second when v(fb)=$&half rise=2
if fb_second > fb_first
  let ratio_2g9 = (fb_second - fb_first) * 2.9e9
  echo "ratio_2g9 = $&ratio_2g9"
else
  echo "div_range: fewer than two feedback edges at 2.9 GHz"
end
let swing = -1
meas tran swing pp v(lo_p) from=30n to=40n
if swing > 0
  let pin_swing_mv = 1e3 * swing
  echo "pin_swing_mv = $&pin_swing_mv"
end

* 2.5 GHz, held in reset for 5 ns
alterparam fin = 2.5e9
alterparam trel = 5.13n
reset
tran 5p 48n
let half = 0.5 * v(vdd_div2)[0]

let release = 0
let fb_first = 0
let fb_second = 0
meas tran release when v(div_rst)=$&half fall=1
meas tran fb_first when v(fb)=$&half rise=1
meas tran fb_second when v(fb)=$&half rise=2
if (fb_second > fb_first) & (fb_first > release) & (release > 0)
  let ratio_2g5 = (fb_second - fb_first) * 2.5e9
  let first_edge_ns = 1e9 * (fb_first - release)
  echo "ratio_2g5 = $&ratio_2g5"
  echo "first_edge_ns = $&first_edge_ns"
else
  echo "div_range: no feedback edge after the release at 2.5 GHz"
end

* outputs while held
let held_div10 = -1
let held_fb = -1
meas tran held_div10 max v(div10) from=1n to=5n
meas tran held_fb max v(fb) from=1n to=5n
if (held_div10 > -1) & (held_fb > -1)
  let reset_out_v = (held_div10 + held_fb + abs(held_div10 - held_fb)) / 2
  echo "reset_out_v = $&reset_out_v"
end

* clock edges to the first output edge of each stage
let clock_first = 0
let clock_second = 0
let div10_first = 0
let div10_second = 0
meas tran clock_first when v(clock)=$&half rise=1 from=$&release
meas tran clock_second when v(clock)=$&half rise=2 from=$&release
meas tran div10_first when v(div10)=$&half rise=1 from=$&release
meas tran div10_second when v(div10)=$&half rise=2 from=$&release
if (clock_second > clock_first) & (div10_second > div10_first)
  let clock_period = clock_second - clock_first
  let first_stage_edges = floor((div10_first - clock_first) / clock_period) + 1
  let div10_period = div10_second - div10_first
  let second_stage_edges = floor((fb_first - div10_first) / div10_period) + 1
  echo "first_stage_edges = $&first_stage_edges"
  echo "second_stage_edges = $&second_stage_edges"
end

* latency of each block at the first feedback edge
let clock_before = 0
let div10_before = 0
let half_cross = 0
let lo_cross = 0
let tfrom = fb_first - 0.75n
meas tran div10_before when v(div10)=$&half rise=1 from=$&tfrom
let tfrom = div10_before - 0.75n
meas tran clock_before when v(clock)=$&half rise=1 from=$&tfrom
let tfrom = clock_before - 0.75n
meas tran half_cross when v(half_p)=v(half_n) rise=1 from=$&tfrom
let tfrom = half_cross - 0.2n
meas tran lo_cross when v(lo_p)=v(lo_n) cross=1 from=$&tfrom
if (lo_cross > 0) & (half_cross > lo_cross) & (clock_before > half_cross) & (div10_before > clock_before)
  let div2_ps = 1e12 * (half_cross - lo_cross)
  let cml2cmos_ps = 1e12 * (clock_before - half_cross)
  let div5_first_ps = 1e12 * (div10_before - clock_before)
  let div5_second_ps = 1e12 * (fb_first - div10_before)
  let chain_latency_ps = 1e12 * (fb_first - lo_cross)
  echo "div2_ps = $&div2_ps"
  echo "cml2cmos_ps = $&cml2cmos_ps"
  echo "div5_first_ps = $&div5_first_ps"
  echo "div5_second_ps = $&div5_second_ps"
  echo "chain_latency_ps = $&chain_latency_ps"
end

* block currents while dividing
let current_div2 = 1
let current_conv = 1
let current_first = 1
let current_second = 1
meas tran current_div2 avg vdd_div2#branch from=28n to=48n
meas tran current_conv avg vdd_conv#branch from=28n to=48n
meas tran current_first avg vdd_first#branch from=28n to=48n
meas tran current_second avg vdd_second#branch from=28n to=48n
if (current_div2 < 0) & (current_conv < 0) & (current_first < 0) & (current_second < 0)
  let div2_ma = -1e3 * current_div2
  let cml2cmos_ma = -1e3 * current_conv
  let div5_first_ma = -1e3 * current_first
  let div5_second_ma = -1e3 * current_second
  echo "div2_ma = $&div2_ma"
  echo "cml2cmos_ma = $&cml2cmos_ma"
  echo "div5_first_ma = $&div5_first_ma"
  echo "div5_second_ma = $&div5_second_ma"
end
.endc
.end
