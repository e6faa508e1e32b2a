* budget step: divider stage noise at each switching point
* ----------------------------------------------------------------------------
* div_noise.sp  --  divider stage output noise and edge slopes
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsup        vdd  0  {vdd}

idiv2       vdd  ib_div2       20u
rdiv2       vdd  ib_div2       1meg
iconv       vdd  ib_conv       20u
rconv       vdd  ib_conv       1meg
idiv2_held  vdd  ib_div2_held  20u
rdiv2_held  vdd  ib_div2_held  1meg
iconv_held  vdd  ib_conv_held  20u
rconv_held  vdd  ib_conv_held  1meg

* ----------------------------------------------------------------------------
* Chain at 2.5 GHz
* ----------------------------------------------------------------------------
* VCO buffer stand-in
vlop      lo_src_p  0         dc {vdd - 0.25} sin({vdd - 0.25} 0.19 2.5e9 0 0 0)
vlon      lo_src_n  0         dc {vdd - 0.25} sin({vdd - 0.25} 0.19 2.5e9 0 0 180)
rlop      lo_src_p  lo_p      600
rlon      lo_src_n  lo_n      600
clop      lo_p      0         50f
clon      lo_n      0         50f

* reset driver
vrst      rst_src   0         pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst      rst_src   div_rst   1k

* divider and its loads
xdiv2     lo_p lo_n half_p half_n ib_div2 vdd 0   div2
xconv     half_p half_n clock ib_conv vdd 0       cml2cmos
xfirst    clock div_rst div10 vdd 0               div5
xsecond   div10 div_rst fb vdd 0                  div5
cbridge   div10  0  2f
xpfd      0 fb vdd up upb dn dnb vdd 0            pfd

* ----------------------------------------------------------------------------
* Held chain
* ----------------------------------------------------------------------------
* Each stage is held at its switching point and loads the stage before it.
* Only the output inverter of a CMOS stage is held at its threshold, with
* its input tied to a source, because holding the gates ahead of it would
* multiply their low-frequency noise by a static gain that no edge sees.
* The ties also keep the noise of each stage out of the next.

* div2 with balanced master
* The master outputs are shorted by a 0 V source, and a differential current
* sets the clock to its value at the output crossing of the chain. At that
* point the master holds nearly full swing, so little of its noise reaches
* the output.
vheld_p      held_src_p  0          dc {vdd - 0.25} ac 1
vheld_n      held_src_n  0          {vdd - 0.25}
rheld_p      held_src_p  held_lo_p  600
rheld_n      held_src_n  held_lo_n  600
cheld_p      held_lo_p   0          50f
cheld_n      held_lo_n   0          50f
xdiv2_held   held_lo_p held_lo_n held_half_p held_half_n ib_div2_held vdd 0  div2
vmaster      xdiv2_held.master_p  xdiv2_held.master_n  0
iclock       xdiv2_held.clock_p   xdiv2_held.clock_n   0

* cml2cmos with sharp tied
xconv_held   held_half_p held_half_n held_clock ib_conv_held vdd 0  cml2cmos
vsharp       xconv_held.sharp  0  dc 0.6 ac 1

* div5 stages with qa_n tied
* The rest of each stage is held in reset, which defines every node that is
* dynamic in operation.
xfirst_held   held_clock vdd held_div10 vdd 0   div5
vfirst_qa_n   xfirst_held.qa_n   0  dc 0.6 ac 1
cheld_bridge  held_div10  0  2f
xsecond_held  held_div10 vdd held_fb vdd 0      div5
vsecond_qa_n  xsecond_held.qa_n  0  dc 0.6 ac 1
xpfd_held     0 held_fb vdd held_up held_upb held_dn held_dnb vdd 0  pfd

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* options of div_range
.option method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1

* edge path to fb
tran 5p 24n
let half = 0.5 * v(vdd)[0]
let fb_edge = 0
let div10_edge = 0
let clock_edge = 0
let half_edge = 0
meas tran fb_edge when v(fb)=$&half rise=1
let tfrom = fb_edge - 0.75n
meas tran div10_edge when v(div10)=$&half rise=1 from=$&tfrom
let tfrom = div10_edge - 0.75n
meas tran clock_edge when v(clock)=$&half rise=1 from=$&tfrom
let tfrom = clock_edge - 0.75n
meas tran half_edge when v(half_p)=v(half_n) rise=1 from=$&tfrom

* slopes and div2 clock
let rate_div2 = deriv(v(half_p) - v(half_n))
let rate_cml2cmos = deriv(v(clock))
let rate_div5a = deriv(v(div10))
let rate_div5b = deriv(v(fb))
let clock_diff = v(xdiv2.clock_n) - v(xdiv2.clock_p)
let slope_div2 = 0
let slope_cml2cmos = 0
let slope_div5a = 0
let slope_div5b = 0
let clock_at_edge = 0
meas tran slope_div2 find rate_div2 at=$&half_edge
meas tran slope_cml2cmos find rate_cml2cmos at=$&clock_edge
meas tran slope_div5a find rate_div5a at=$&div10_edge
meas tran slope_div5b find rate_div5b at=$&fb_edge
meas tran clock_at_edge find clock_diff at=$&half_edge
set clock_target = "$&clock_at_edge"
if (half_edge > 0) & (clock_edge > half_edge) & (div10_edge > clock_edge) & (fb_edge > div10_edge)
  if (slope_div2 > 0) & (slope_cml2cmos > 0) & (slope_div5a > 0) & (slope_div5b > 0) & (clock_at_edge > 0)
    echo "slope_div2 = $&slope_div2"
    echo "slope_cml2cmos = $&slope_cml2cmos"
    echo "slope_div5a = $&slope_div5a"
    echo "slope_div5b = $&slope_div5b"
  else
    echo "div_noise: an edge slope or the div2 clock is not positive"
  end
else
  echo "div_noise: no ordered edges ahead of the first feedback edge"
end

* div2 at its output crossing
* onoise_total is printed without a square root, because ngspice 45 already
* gives it as an rms voltage.
dc iclock 0 30u 0.5u
let clock_diff = v(xdiv2_held.clock_n) - v(xdiv2_held.clock_p)
let clock_drive = -1
meas dc clock_drive when clock_diff=$clock_target cross=1
if clock_drive >= 0
  alter iclock dc=$&clock_drive
  op
  noise v(held_half_p, held_half_n) vheld_p dec 10 1k 10g
  let sigma_v_div2 = onoise_total
  if sigma_v_div2 > 0
    echo "sigma_v_div2 = $&sigma_v_div2"
  end
else
  echo "div_noise: the div2 clock could not be set"
end

* cml2cmos at its threshold
dc vsharp 0.2 1 2m
let half = 0.5 * v(vdd)[0]
let trip = -1
meas dc trip when v(held_clock)=$&half cross=1
if trip > 0
  alter vsharp dc=$&trip
  op
  noise v(held_clock) vsharp dec 10 1k 10g
  let sigma_v_cml2cmos = onoise_total
  if sigma_v_cml2cmos > 0
    echo "sigma_v_cml2cmos = $&sigma_v_cml2cmos"
  end
else
  echo "div_noise: no cml2cmos threshold"
end

* first div5 at its threshold
dc vfirst_qa_n 0.2 1 2m
let half = 0.5 * v(vdd)[0]
let trip = -1
meas dc trip when v(held_div10)=$&half cross=1
if trip > 0
  alter vfirst_qa_n dc=$&trip
  op
  noise v(held_div10) vfirst_qa_n dec 10 1k 10g
  let sigma_v_div5a = onoise_total
  if sigma_v_div5a > 0
    echo "sigma_v_div5a = $&sigma_v_div5a"
  end
else
  echo "div_noise: no threshold for the first div5"
end

* second div5 at its threshold
dc vsecond_qa_n 0.2 1 2m
let half = 0.5 * v(vdd)[0]
let trip = -1
meas dc trip when v(held_fb)=$&half cross=1
if trip > 0
  alter vsecond_qa_n dc=$&trip
  op
  noise v(held_fb) vsecond_qa_n dec 10 1k 10g
  let sigma_v_div5b = onoise_total
  if sigma_v_div5b > 0
    echo "sigma_v_div5b = $&sigma_v_div5b"
  end
else
  echo "div_noise: no threshold for the second div5"
end
.endc
.end
