* budget step: pump on-time per cycle from the PFD reset pulse
* ----------------------------------------------------------------------------
* pfd_on.sp  --  up and down pulse width at zero phase error
* ----------------------------------------------------------------------------
vsup    vdd 0 {vdd}
vref    rsrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref    rsrc rin 50
vfb     fsrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rfb     fsrc fin 50
vhold   hold 0 0

xrbuf   rin ref vdd 0  refbuf
xfbuf   fin fb vdd 0  refbuf
xpfd    ref fb hold up upb dn dnb vdd 0  pfd
cup     up 0 25f
cupb    upb 0 25f
cdn     dn 0 25f
cdnb    dnb 0 25f

.control
set num_threads=1
tran 2p 62n
let half = v(vdd)[0] / 2
meas tran up_on trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran down_on trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
echo "up_on_s = $&up_on"
echo "down_on_s = $&down_on"
.endc
.end
