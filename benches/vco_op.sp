* vco_op: operating point and start-up of the VCO
* ----------------------------------------------------------------------------
* vco_op.sp  --  tail headroom, core current and start-up time
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vcore   vdd   vddc  0
icore   ibc   vss   20u
rcore   ibc   vss   1meg
ibuf    vdd   ibb   20u
rbuf    vdd   ibb   1meg

* ----------------------------------------------------------------------------
* Band 15 and vctrl at 0.55 V
* ----------------------------------------------------------------------------
vbit    bd    0     {vdd}
rbit0   bd    b0    300
rbit1   bd    b1    300
rbit2   bd    b2    300
rbit3   bd    b3    300
vctl    vcs   0     0.55
rctl    vcs   vctrl 200

* ----------------------------------------------------------------------------
* VCO, tank and buffer with its loads
* ----------------------------------------------------------------------------
xcore   outp outn vctrl b0 b1 b2 b3 ibc vddc vss  vco_core
xind    outp outn                                 vco_ind
xbuf    outp outn lop lon ibb vdd vss             vco_buf
clop    lop   0     50f
clon    lon   0     50f
cdivp   lop   0     30f
cdivn   lon   0     30f

* The extracted core renumbers its devices, so Vdsat is read from one tail
* finger (10u/0.26u) held at the tail's own gate and drain voltages.
brepg   repg  0     v = v(ibc)
brepd   repd  0     v = v(xcore.tail)
xrep    repd  repg  vdd vdd  sg13_lv_pmos w=10u l=0.26u ng=1

* A 2 fC differential kick at 1 ns starts the oscillation from rest (about
* 1 mV on the tank), so the start-up time is repeatable.
ikick   outn  outp  pulse(0 20u 1n 10p 10p 90p 1)

.option method=gear reltol=1e-4
.save v(vdd) v(outp) v(outn) v(xcore.tail) i(vcore)

.control
set num_threads=1

* operating point before start-up
op
let vsd    = v(vdd) - v(xcore.tail)
let vdsat  = @n.xrep.nsg13_lv_pmos[vdss]
let margin = 1000 * (vsd - vdsat)
let idc    = 1000 * i(vcore)

echo "tail_margin_mv = $&margin"
echo "core_idle_ma = $&idc"
set vdsat_op = $&vdsat

* start-up and steady state
tran 20p 80n
let vd = v(outp) - v(outn)
let amp = 0
let t90 = 0
let iavg = 0
let vtail = 0
meas tran amp max vd from=70n to=80n
meas tran iavg avg i(vcore) from=70n to=80n
meas tran vtail avg v(xcore.tail) from=70n to=80n
let level = 0.9 * amp
meas tran t90 when vd=$&level rise=1
if (amp > 0.2) & (t90 > 1e-9)
  let start = 1e9 * (t90 - 1e-9)
  let ima = 1000 * iavg
  let swing = amp
  let margin_osc = 1000 * (v(vdd)[0] - vtail - $vdsat_op)
  echo "start_ns = $&start"
  echo "core_ma = $&ima"
  echo "swing_v = $&swing"
  echo "tail_margin_osc_mv = $&margin_osc"
else
  echo "vco_op: no oscillation in band 15"
end
.endc
.end
