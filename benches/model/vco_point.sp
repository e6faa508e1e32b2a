* model step: one band's frequency at vcal
* ----------------------------------------------------------------------------
* vco_point.sp  --  frequency of one band with vctrl held at vcal
* ----------------------------------------------------------------------------
* point.dat columns: band vctrl_v f_hz. The search only needs the bands that
* it tries at vcal, where hold keeps vctrl. vctrl holds 50 mV below vcal for
* 60 ns and then takes the last step of vco_band, so the point reads as that
* deck's would, within about 1 MHz, at a third of its length. Held at vcal
* from the start, it read 1.9 MHz above vco_band at typical.

.param band   = 0
.param vcal   = 0.55
.param hold   = 60n
.param tstep  = 14n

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
vb0     bd0   0     {vdd * (floor(band / 1) % 2)}
vb1     bd1   0     {vdd * (floor(band / 2) % 2)}
vb2     bd2   0     {vdd * (floor(band / 4) % 2)}
vb3     bd3   0     {vdd * (floor(band / 8) % 2)}
rb0     bd0   b0    300
rb1     bd1   b1    300
rb2     bd2   b2    300
rb3     bd3   b3    300

vctl    vcs   0     pwl(0 {vcal - 0.05} {hold} {vcal - 0.05} {hold + 0.1n} {vcal})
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

.save v(outp) v(outn)

* trapezoidal with a 5 ps limit and KLU, as vco_band
.option method=trap reltol=1e-4 klu

.csparam band   = {band}
.csparam vcal   = {vcal}
.csparam hold   = {hold}
.csparam tstep  = {tstep}

.control
set num_threads=1
shell rm -f point.dat
let tstop = hold + tstep
tran 25p $&tstop 0 5p
let vd = v(outp) - v(outn)
let tdel = tstop - 4e-9
let ta = 0
let tb = 0
meas tran ta when vd=0 rise=1 td=$&tdel
meas tran tb when vd=0 rise=8 td=$&tdel
if (tb > ta) & (ta > tdel) & (tb < tstop)
  let f = 7 / (tb - ta)
  echo "$&band $&vcal $&f" > point.dat
  echo "point_hz = $&f"
else
  echo "vco_point: no seven periods in the last 4 ns"
end
.endc
.end
