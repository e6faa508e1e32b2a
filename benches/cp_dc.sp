cp_dc: charge pump up and down currents over the output range
* ----------------------------------------------------------------------------
* cp_dc.sp  --  pump currents against output voltage
* ----------------------------------------------------------------------------
* cp_dc.dat columns: vout_v iup_a idn_a, both currents as positive
* magnitudes, one line per output step from 0.30 to 0.80 V.

xcp up upb dn dnb out ib vdd 0 cp

vdd vdd 0 {vdd}

* bias current, 1 Mohm source resistance
iib 0 ib 20u
rib ib 0 1meg

* PFD stand-in through 100 ohm, state 1 is high
vupstate upstate 0 0
bup upsrc 0 v = v(upstate) * v(vdd)
bupb upbsrc 0 v = (1 - v(upstate)) * v(vdd)
rup upsrc up 100
rupb upbsrc upb 100
vdnstate dnstate 0 0
bdn dnsrc 0 v = v(dnstate) * v(vdd)
bdnb dnbsrc 0 v = (1 - v(dnstate)) * v(vdd)
rdn dnsrc dn 100
rdnb dnbsrc dnb 100

* output voltage
vout out 0 0.55

.control
set num_threads=1
save out i(vout) i(vdd)
shell rm -f cp_dc.dat

* up alone
alter vupstate dc = 1
dc vout 0.3 0.8 0.05
let iup = i(vout)

* down alone
alter vupstate dc = 0
alter vdnstate dc = 1
dc vout 0.3 0.8 0.05
let idn = -i(vout)
let vout_v = v(out)

let k = 0
while k < length(vout_v)
  let vk = vout_v[k]
  let uk = dc1.iup[k]
  let dk = idn[k]
  echo "$&vk $&uk $&dk" >> cp_dc.dat
  let k = k + 1
end

* least currents; the mismatch is the post script's
let iup_min_ua = 1e6 * vecmin(dc1.iup)
let idn_min_ua = 1e6 * vecmin(idn)
if iup_min_ua > 0
  if idn_min_ua > 0
    print iup_min_ua idn_min_ua
  end
end

* both off
alter vdnstate dc = 0
op
let ioff_na = 1e9 * abs(i(vout))
let idd_ua = -1e6 * i(vdd)
print ioff_na idd_ua
.endc
.end
