cp_charge: pump charge per cycle against phase error through buffer, PFD and pump
* ----------------------------------------------------------------------------
* cp_charge.sp  --  pump charge per cycle against phase error
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd  vdd  0  {vdd}

iib  0   ib  20u
rib  ib  0   1meg

* ----------------------------------------------------------------------------
* Reference and feedback, 50 ohm, 100 ps edges
* ----------------------------------------------------------------------------
* Both sources run at 50 MHz from 2 ns. The feedback edges are rewritten for
* each case, and the buffer's own delay is measured first and taken out.
vref  ref_src  0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref  ref_src  ref_in  50
vfb   fb_src   0  pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+                     22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
rfb   fb_src   fb  50

vhold  hold_src  0  0
rhold  hold_src  hold  500

* ----------------------------------------------------------------------------
* Buffer, detector and pump
* ----------------------------------------------------------------------------
xrefbuf  ref_in ref vdd 0                      refbuf
xpfd     ref fb hold up upb dn dnb vdd 0       pfd
xcp      up upb dn dnb out ib vdd 0            cp

* calibration logic and routing on the buffered reference
cref_ck  ref  0  20f

* filter node held by a source whose current is the pump's charge
vout  out  0  0.55

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd ref fb i(vout)
shell rm -f cp_charge.dat

* State is kept in shell variables, because vectors stay in the plot of the
* analysis that made them.
op
let half = 0.5 * v(vdd)
set supply = "$&v(vdd)"
set half = "$&half"

* buffer delay at zero source offset
tran 50p 30n
let ref_edge = 0
let fb_edge = 0
meas tran ref_edge when v(ref)=$half rise=2
meas tran fb_edge when v(fb)=$half rise=2
if (ref_edge < 20n) | (fb_edge < 20n)
  echo "cp_charge: no reference edge"
  quit 1
end
let offset = ref_edge - fb_edge
let buffer_ps = 1e12 * offset
set offset = "$&offset"
echo "buffer_ps = $&buffer_ps"
destroy all

* Cases in ps of feedback lag, the same in both cycles. The charge of the
* second cycle is read, because the first one starts from the operating
* point. The 4 ns cases lag in the second cycle alone, so the pump starts
* that pulse settled, and give the up and down currents 1.5 to 2.5 ns into
* it.
foreach level 0.3 0.55 0.8
  alter vout dc = $level
  foreach lag 0 30 -30 100 -100 400 -400 1000 -1000 4000 -4000
    let lag = 1e-12 * $lag
    let early = lag
    if abs(lag) > 2n
      let early = 0
    end
    let t1 = 2n + $offset + early
    let t2 = 22n + $offset + lag
    let wave = vector(14)
    let wave[0] = 0
    let wave[1] = 0
    let wave[2] = t1
    let wave[3] = 0
    let wave[4] = t1 + 0.1n
    let wave[5] = $supply
    let wave[6] = t1 + 10n
    let wave[7] = $supply
    let wave[8] = t1 + 10.1n
    let wave[9] = 0
    let wave[10] = t2
    let wave[11] = 0
    let wave[12] = t2 + 0.1n
    let wave[13] = $supply
    alter @vfb[pwl] = wave
    tran 50p 38n

    let ref_edge = 0
    let fb_edge = 0
    meas tran ref_edge when v(ref)=$half rise=2
    meas tran fb_edge when v(fb)=$half rise=2
    if (ref_edge < 20n) | (fb_edge < 15n)
      echo "cp_charge: edges missing at $level V, $lag ps"
      quit 1
    end

    * charge over the period around the second reference edge
    let from = ref_edge - 5n
    let to = ref_edge + 15n
    let charge = 0
    meas tran charge integ i(vout) from=$&from to=$&to
    let delta = fb_edge - ref_edge
    echo "charge $level $lag $&delta $&charge" >> cp_charge.dat

    * pump current inside a long pulse
    let first = ref_edge
    if fb_edge < ref_edge
      let first = fb_edge
    end
    let from = first + 1.5n
    let to = first + 2.5n
    let current = 0
    meas tran current avg i(vout) from=$&from to=$&to
    if abs(lag) > 2n
      echo "current $level $lag $&current" >> cp_charge.dat
    end
    destroy all
  end
end
.endc
.end
