* model step: pump charge and detector overlap at zero phase error
* ----------------------------------------------------------------------------
* pump_zero.sp  --  zero-error charge per cycle and reset overlap
* ----------------------------------------------------------------------------
* zero.dat columns: vout_v charge_c overlap_s, from the circuit of cp_charge
* with the feedback edges on the reference edges at the PFD.

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd  vdd  0  {vdd}

iib  0   ib  20u
rib  ib  0   1meg

* ----------------------------------------------------------------------------
* Reference and feedback, 50 ohm, 100 ps edges
* ----------------------------------------------------------------------------
* Both sources run at 50 MHz from 2 ns. The buffer's own delay is measured
* first and the feedback edges are moved by it.
vref  ref_src  0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref  ref_src  ref_in  50
vfb   fb_src   0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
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
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save vdd ref fb up dn i(vout)
shell rm -f zero.dat

op
let half = 0.5 * v(vdd)
set half = "$&half"
set supply = "$&v(vdd)"

* buffer delay
tran 50p 30n
let ref_edge = 0
let fb_edge = 0
meas tran ref_edge when v(ref)=$half rise=2
meas tran fb_edge when v(fb)=$half rise=2
if (ref_edge < 20n) | (fb_edge < 20n)
  echo "pump_zero: no reference edge"
  quit 1
end
let start = 2n + ref_edge - fb_edge
set start = "$&start"
destroy all

foreach level 0.3 0.55 0.8
  alter vout dc = $level
  alter @vfb[pulse] = [ 0 $supply $start 100p 100p 9.9n 20n ]
  tran 10p 38n

  let ref_edge = 0
  let fb_edge = 0
  meas tran ref_edge when v(ref)=$half rise=2
  meas tran fb_edge when v(fb)=$half rise=2
  if (ref_edge < 20n) | (fb_edge < 20n) | (abs(fb_edge - ref_edge) > 10p)
    echo "pump_zero: edges not aligned at $level V"
    quit 1
  end

* charge over the period around the second reference edge, as cp_charge
  let from = ref_edge - 5n
  let to = ref_edge + 15n
  let charge = 0
  meas tran charge integ i(vout) from=$&from to=$&to

* overlap of the up and down pulses at half supply
  let from = ref_edge - 1n
  let up_on = 0
  let up_off = 0
  let dn_on = 0
  let dn_off = 0
  meas tran up_on when v(up)=$half rise=1 from=$&from
  meas tran up_off when v(up)=$half fall=1 from=$&from
  meas tran dn_on when v(dn)=$half rise=1 from=$&from
  meas tran dn_off when v(dn)=$half fall=1 from=$&from
  let last_on = (up_on + dn_on + abs(up_on - dn_on)) / 2
  let first_off = (up_off + dn_off - abs(up_off - dn_off)) / 2
  if (up_on < from) | (dn_on < from) | (first_off <= last_on)
    echo "pump_zero: no overlap of up and down at $level V"
    quit 1
  end
  let overlap = first_off - last_on
  echo "$level $&charge $&overlap" >> zero.dat
  destroy all
end
.endc
.end
