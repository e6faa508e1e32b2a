pfd_reset: PFD reset pulse, lead and lag, hold, reference edge
* ----------------------------------------------------------------------------
* pfd_reset.sp  --  PFD reset pulse, lead, lag and hold
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd_ref  vdd_ref  0  {vdd}
vdd_pfd  vdd_pfd  0  {vdd}

* ----------------------------------------------------------------------------
* Reference and feedback, 50 ohm, 100 ps edges
* ----------------------------------------------------------------------------
* Cycles 0 to 2 have coincident source edges, 3 to 5 a feedback delayed by
* 1 ns, 6 to 8 a feedback 1 ns early, and 9 to 11 run with hold high.
vref  ref_src  0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref  ref_src  ref_in  50

vfb   fb_src   0  pwl(0 0
+ 2n 0      2.1n {vdd}    12n {vdd}    12.1n 0
+ 22n 0     22.1n {vdd}   32n {vdd}    32.1n 0
+ 42n 0     42.1n {vdd}   52n {vdd}    52.1n 0
+ 63n 0     63.1n {vdd}   73n {vdd}    73.1n 0
+ 83n 0     83.1n {vdd}   93n {vdd}    93.1n 0
+ 103n 0    103.1n {vdd}  113n {vdd}   113.1n 0
+ 121n 0    121.1n {vdd}  131n {vdd}   131.1n 0
+ 141n 0    141.1n {vdd}  151n {vdd}   151.1n 0
+ 161n 0    161.1n {vdd}  171n {vdd}   171.1n 0
+ 181n 0    181.1n {vdd}  191n {vdd}   191.1n 0
+ 202n 0    202.1n {vdd}  212n {vdd}   212.1n 0
+ 223n 0    223.1n {vdd}  233n {vdd}   233.1n 0)
rfb   fb_src   fb  50

* hold from a standard-cell buffer stand-in
vhold  hold_src  0  pwl(0 0 175n 0 175.1n {vdd})
rhold  hold_src  hold  500

* ----------------------------------------------------------------------------
* Buffer, detector and loads
* ----------------------------------------------------------------------------
xrefbuf  ref_in ref vdd_ref 0                    refbuf
xpfd     ref fb hold up upb dn dnb vdd_pfd 0     pfd

* calibration logic and routing on the buffered reference
cref_ck  ref  0  20f

* pump as the load, output on a mid-range filter node
xcp      up upb dn dnb vcp ib vdd_cp 0         cp
vdd_cp   vdd_cp  0  {vdd}
vcp      vcp     0  0.55
iib      0       ib  20u
rib      ib      0   1meg

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd_ref ref fb up upb dn hold vdd_ref#branch vdd_pfd#branch
tran 5p 240n

let supply = v(vdd_ref)
let half = 0.5 * supply[0]
let low10 = 0.1 * supply[0]
let high90 = 0.9 * supply[0]

* reference edge at the detector
let ref_r10 = 0
let ref_r90 = 0
meas tran ref_r10 when v(ref)=$&low10 rise=1 from=21n
meas tran ref_r90 when v(ref)=$&high90 rise=1 from=21n
if ref_r90 > ref_r10
  let ref_rise_ps = 1e12 * (ref_r90 - ref_r10)
  echo "ref_rise_ps = $&ref_rise_ps"
else
  echo "pfd_reset: no reference edge"
end

* reset pulse, coincident edges in cycle 1
let up_on = 0
let up_off = 0
let dn_on = 0
let dn_off = 0
meas tran up_on when v(up)=$&half rise=1 from=21n
meas tran up_off when v(up)=$&half fall=1 from=21n
meas tran dn_on when v(dn)=$&half rise=1 from=21n
meas tran dn_off when v(dn)=$&half fall=1 from=21n
let last_on = (up_on + dn_on + abs(up_on - dn_on)) / 2
let first_off = (up_off + dn_off - abs(up_off - dn_off)) / 2
if (up_on > 21n) & (dn_on > 21n) & (first_off > last_on) & (first_off < 31n)
  let reset_ps = 1e12 * (first_off - last_on)
  echo "reset_ps = $&reset_ps"
else
  echo "pfd_reset: no overlap with coincident edges"
end

* reference leads by 1 ns in cycle 4
let ref_edge = 0
let fb_edge = 0
let up_on = 0
let up_off = 0
let upb_off = 0
let dn_on = 0
let dn_off = 0
meas tran ref_edge when v(ref)=$&half rise=1 from=81n
meas tran fb_edge when v(fb)=$&half rise=1 from=81n
meas tran up_on when v(up)=$&half rise=1 from=81n
meas tran up_off when v(up)=$&half fall=1 from=81n
meas tran upb_off when v(upb)=$&half fall=1 from=81n
meas tran dn_on when v(dn)=$&half rise=1 from=81n
meas tran dn_off when v(dn)=$&half fall=1 from=81n
if (up_on > 81n) & (up_off > up_on) & (dn_off > dn_on) & (dn_on > 81n)
  let up_lead_ps = 1e12 * (up_off - up_on)
  let lead_ps = 1e12 * (fb_edge - ref_edge)
  let dn_lead_ps = 1e12 * (dn_off - dn_on)
  let up_skew_ps = 1e12 * (upb_off - up_on)
  echo "up_lead_ps = $&up_lead_ps"
  echo "lead_ps = $&lead_ps"
  echo "dn_lead_ps = $&dn_lead_ps"
  echo "up_skew_ps = $&up_skew_ps"
else
  echo "pfd_reset: no up pulse with the reference leading"
end

* reference lags by 1 ns in cycle 7
let ref_edge = 0
let fb_edge = 0
let up_on = 0
let up_off = 0
let dn_on = 0
let dn_off = 0
meas tran ref_edge when v(ref)=$&half rise=1 from=140n
meas tran fb_edge when v(fb)=$&half rise=1 from=140n
meas tran dn_on when v(dn)=$&half rise=1 from=140n
meas tran dn_off when v(dn)=$&half fall=1 from=140n
meas tran up_on when v(up)=$&half rise=1 from=140n
meas tran up_off when v(up)=$&half fall=1 from=140n
if (dn_on > 140n) & (dn_off > dn_on) & (up_off > up_on) & (up_on > 140n)
  let dn_lag_ps = 1e12 * (dn_off - dn_on)
  let lag_ps = 1e12 * (ref_edge - fb_edge)
  let up_lag_ps = 1e12 * (up_off - up_on)
  echo "dn_lag_ps = $&dn_lag_ps"
  echo "lag_ps = $&lag_ps"
  echo "up_lag_ps = $&up_lag_ps"
else
  echo "pfd_reset: no down pulse with the reference lagging"
end

* outputs while hold is high
let up_hold = -1
let dn_hold = -1
meas tran up_hold max v(up) from=176n to=240n
meas tran dn_hold max v(dn) from=176n to=240n
if (up_hold > -1) & (dn_hold > -1)
  let hold_leak_v = (up_hold + dn_hold + abs(up_hold - dn_hold)) / 2
  echo "hold_leak_v = $&hold_leak_v"
else
  echo "pfd_reset: hold window not simulated"
end

* supply currents over cycles 0 to 2
let ref_current = 1
let pfd_current = 1
meas tran ref_current avg vdd_ref#branch from=2n to=62n
meas tran pfd_current avg vdd_pfd#branch from=2n to=62n
if (ref_current < 0) & (pfd_current < 0)
  let refbuf_ua = -1e6 * ref_current
  let pfd_ua = -1e6 * pfd_current
  echo "refbuf_ua = $&refbuf_ua"
  echo "pfd_ua = $&pfd_ua"
else
  echo "pfd_reset: no supply current"
end
.endc
.end
