* model step: one band's tuning curve and control input charge
* ----------------------------------------------------------------------------
* vco_band.sp  --  frequency and control charge of one band over vctrl
* ----------------------------------------------------------------------------
* band.dat columns: band vctrl_v f_hz
* cin.dat columns:  band vctrl_v cin_f, the charge of each 50 mV step over
* its size, at the middle of the step

.param band  = 0
.param tstep = 14n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
icore   ibc   vss   20u
rcore   ibc   vss   1meg
ibuf    vdd   ibb   20u
rbuf    vdd   ibb   1meg

* ----------------------------------------------------------------------------
* Band code and control voltage
* ----------------------------------------------------------------------------
* vctrl holds 0.30 V for 120 ns while the oscillation and the varactor bias
* settle, then steps by 50 mV every tstep up to 0.80 V. A step settles to 95%
* in 12 ns at the slow corner, with a tail of about 10 ns.
vb0     bd0   0     {vdd * (floor(band / 1) % 2)}
vb1     bd1   0     {vdd * (floor(band / 2) % 2)}
vb2     bd2   0     {vdd * (floor(band / 4) % 2)}
vb3     bd3   0     {vdd * (floor(band / 8) % 2)}
rb0     bd0   b0    300
rb1     bd1   b1    300
rb2     bd2   b2    300
rb3     bd3   b3    300

vctl    vcs   0     pwl(0 0.30 120n 0.30
+ {120n + 0.1n} 0.35 {120n + 1 * tstep} 0.35 {120n + 1 * tstep + 0.1n} 0.40
+ {120n + 2 * tstep} 0.40 {120n + 2 * tstep + 0.1n} 0.45
+ {120n + 3 * tstep} 0.45 {120n + 3 * tstep + 0.1n} 0.50
+ {120n + 4 * tstep} 0.50 {120n + 4 * tstep + 0.1n} 0.55
+ {120n + 5 * tstep} 0.55 {120n + 5 * tstep + 0.1n} 0.60
+ {120n + 6 * tstep} 0.60 {120n + 6 * tstep + 0.1n} 0.65
+ {120n + 7 * tstep} 0.65 {120n + 7 * tstep + 0.1n} 0.70
+ {120n + 8 * tstep} 0.70 {120n + 8 * tstep + 0.1n} 0.75
+ {120n + 9 * tstep} 0.75 {120n + 9 * tstep + 0.1n} 0.80
+ {120n + 10 * tstep} 0.80)
rctl    vcs   vctrl 200

* ----------------------------------------------------------------------------
* VCO, tank and buffer with its loads
* ----------------------------------------------------------------------------
xcore   outp outn vctrl b0 b1 b2 b3 ibc vdd vss  vco_core
xind    outp outn                                vco_ind
xbuf    outp outn lop lon ibb vdd vss            vco_buf
clop    lop   0     50f
clon    lon   0     50f
cdivp   lop   0     30f
cdivn   lon   0     30f

.ic v(outp)=0.6 v(outn)=0.5

.save v(outp) v(outn) i(vctl)

* trapezoidal with a 5 ps limit, as vco_bands. KLU gave the same points to
* the printed digit at 14% less time.
.option method=trap reltol=1e-4 klu

.csparam band  = {band}
.csparam tstep = {tstep}

.control
set num_threads=1
shell rm -f band.dat cin.dat
let tstop = 120e-9 + 10 * tstep
tran 25p $&tstop 0 5p
let vd = v(outp) - v(outn)
let ictl = -i(vctl)

* frequency from seven periods in the last 4 ns of each step
let points = 0
let k = 0
while k < 11
  let tend = 120e-9 + k * tstep
  let vk = 0.30 + 0.05 * k
  let tdel = tend - 4e-9
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=$&tdel
  meas tran tb when vd=0 rise=8 td=$&tdel
  if (tb > ta) & (ta > tdel) & (tb < tend)
    let fk = 7 / (tb - ta)
    echo "$&band $&vk $&fk" >> band.dat
    let points = points + 1
  end

* charge drawn by the step onto vk
  if k > 0
    let tfrom = tend - tstep
    let charge = 0
    meas tran charge integ ictl from=$&tfrom to=$&tend
    let vmid = vk - 0.025
    let ck = charge / 0.05
    echo "$&band $&vmid $&ck" >> cin.dat
  end
  let k = k + 1
end
echo "band_points = $&points"
.endc
.end
