* budget step: reference buffer noise at its switching point
* ----------------------------------------------------------------------------
* refbuf_noise.sp  --  buffer output noise and edge slope
* ----------------------------------------------------------------------------
vsup    vdd 0 {vdd}
vin     src 0 0
rin     src in 50
xref    in out vdd 0  refbuf
cload   out 0 20f

vpulse  psrc 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rpulse  psrc pin 50
xedge   pin pout vdd 0  refbuf
cedge   pout 0 20f

.control
set num_threads=1
set wr_singlescale

* switching point of the whole buffer
dc vin 0 1.4 1m
let half = v(vdd)[0] / 2
meas dc vtrip when v(out)=$&half cross=1
alter vin dc=$&vtrip
op

* spectrum: f, output noise in V/sqrt(Hz)
noise v(out) vin dec 10 1k 10g
setplot noise1
wrdata refbuf_noise.dat onoise_spectrum
setplot noise2
let sigma_v = sqrt(onoise_total)
echo "sigma_v = $&sigma_v"

* rising edge slope at half supply
tran 2p 12n
let halfv = v(vdd)[0] / 2
meas tran slope deriv v(pout) when v(pout)=$&halfv rise=1
echo "slope_v_per_s = $&slope"
.endc
.end
