* budget step: reference buffer stage noise at each switching point
* ----------------------------------------------------------------------------
* refbuf_noise.sp  --  buffer stage output noise and edge slopes
* ----------------------------------------------------------------------------
vsup    vdd 0 {vdd}

* first stage: input held at its switching point through the 50 ohm source
vin     src 0 dc 0 ac 1
rin     src in 50
xfirst  in out_first vdd 0  refbuf
cfirst  out_first 0 20f

* second stage: its input node held at its own switching point, so that the
* first stage's gain does not count the same noise twice
vmid    xsecond.mid 0 dc 0 ac 1
xsecond in_second out_second vdd 0  refbuf
vidle   in_second 0 0
csecond out_second 0 20f

* edges from a 50 ohm source with 100 ps edges
vpulse  psrc 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rpulse  psrc pin 50
xedge   pin pout vdd 0  refbuf
cedge   pout 0 20f

.control
set num_threads=1
set wr_singlescale

* switching points; values cross plots as variables
dc vin 0 1.4 1m
let half = v(vdd)[0] / 2
set half = $&half
meas dc trip_first when v(xfirst.mid)=$half cross=1
set trip_first = $&trip_first
dc vmid 0 1.4 1m
meas dc trip_second when v(out_second)=$half cross=1
set trip_second = $&trip_second
alter vin dc=$trip_first
alter vmid dc=$trip_second

* onoise_total is already the rms value over the sweep
noise v(xfirst.mid) vin dec 10 1k 10g
let sigma_first = onoise_total
echo "sigma_v_first = $&sigma_first"
noise v(out_second) vmid dec 10 1k 10g
let sigma_second = onoise_total
echo "sigma_v_second = $&sigma_second"

* edge slopes at half supply
tran 2p 12n
let slope_mid = -deriv(v(xedge.mid))
let slope_out = deriv(v(pout))
meas tran slope_first find slope_mid when v(xedge.mid)=$half fall=1
meas tran slope_second find slope_out when v(pout)=$half rise=1
echo "slope_first = $&slope_first"
echo "slope_second = $&slope_second"
.endc
.end
