* model step: feedback chain latency and the divider release path
* ----------------------------------------------------------------------------
* div_latency.sp  --  latency from the LO to fb and of the logic buffer
* ----------------------------------------------------------------------------
* The chain of div_range at 2.5 GHz, released through the standard-cell
* buffer that pll_core puts on div_rst.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd       0        {vdd}
idiv2   vdd       ib_div2  20u
rdiv2   vdd       ib_div2  1meg
iconv   vdd       ib_conv  20u
rconv   vdd       ib_conv  1meg

* ----------------------------------------------------------------------------
* VCO buffer stand-in and logic output
* ----------------------------------------------------------------------------
vlop    lo_src_p  0  dc {vdd - 0.25} sin({vdd - 0.25} 0.19 2.5e9 0 0 0)
vlon    lo_src_n  0  dc {vdd - 0.25} sin({vdd - 0.25} 0.19 2.5e9 0 0 180)
rlop    lo_src_p  lo_p  600
rlon    lo_src_n  lo_n  600
clop    lo_p      0     50f
clon    lo_n      0     50f

* bridge output with its 50 ps ramp, then the buffer
vrst    rst_logic 0  pwl(0 {vdd} 5.13n {vdd} 5.18n 0)
xldrst  div_rst rst_logic vdd 0  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Chain and its loads
* ----------------------------------------------------------------------------
xdiv2    lo_p lo_n half_p half_n ib_div2 vdd 0   div2
xconv    half_p half_n clock ib_conv vdd 0       cml2cmos
xfirst   clock div_rst div10 vdd 0               div5
xsecond  div10 div_rst fb vdd 0                  div5
cbridge  div10  0  2f
xpfd     0 fb vdd up upb dn dnb vdd 0            pfd

.option method=gear reltol=1e-4 rshunt=1e9 klu

.control
set num_threads=1
save lo_p lo_n half_p half_n clock div10 fb div_rst rst_logic vdd
tran 5p 28n
let half = 0.5 * v(vdd)[0]

let logic_edge = 0
let release = 0
let fb_first = 0
meas tran logic_edge when v(rst_logic)=$&half fall=1
meas tran release when v(div_rst)=$&half fall=1
meas tran fb_first when v(fb)=$&half rise=1
if (release > logic_edge) & (fb_first > release) & (logic_edge > 0)
  let buffer_s = release - logic_edge
  echo "buffer_s = $&buffer_s"
else
  echo "div_latency: no feedback edge after the release"
end

* back from the first fb edge through each stage to the LO crossing
let div10_before = 0
let clock_before = 0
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
if (lo_cross > 0) & (half_cross > lo_cross) & (clock_before > half_cross) & (div10_before > clock_before) & (fb_first > div10_before)
  let latency_s = fb_first - lo_cross
  let clock_latency_s = clock_before - lo_cross
  echo "latency_s = $&latency_s"
  echo "clock_latency_s = $&clock_latency_s"
end
.endc
.end
