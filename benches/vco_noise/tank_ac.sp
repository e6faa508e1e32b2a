* vco_noise: tank impedance with the pair held off
* ----------------------------------------------------------------------------
* tank_ac.sp  --  differential tank impedance, pair held off
* ----------------------------------------------------------------------------
* tank.dat columns: f_hz re_ohm im_ohm (band {band}, vctrl 0.55 V)

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
icore   ibc   vss   20u
rcore   ibc   vss   1meg
ibuf    vdd   ibb   20u
rbuf    vdd   ibb   1meg

* The varactor bias legs run from ib, so ib stays at 20 uA and the pair
* is switched off by holding its common source at vss instead.
vhold   xcore.tail  vss  0

* ----------------------------------------------------------------------------
* Control and band
* ----------------------------------------------------------------------------
vctl    vcs   0     0.55
rctl    vcs   vctrl 200
vb0     bd0   0     {vdd * (floor(band / 1) % 2)}
vb1     bd1   0     {vdd * (floor(band / 2) % 2)}
vb2     bd2   0     {vdd * (floor(band / 4) % 2)}
vb3     bd3   0     {vdd * (floor(band / 8) % 2)}
rb0     bd0   b0    300
rb1     bd1   b1    300
rb2     bd2   b2    300
rb3     bd3   b3    300

* ----------------------------------------------------------------------------
* Tank and buffer load
* ----------------------------------------------------------------------------
xcore   outp outn vctrl b0 b1 b2 b3 ibc vdd vss  vco_core
xind    outp outn                                vco_ind
xbuf    outp outn lop lon ibb vdd vss            vco_buf
clop    lop   0     50f
clon    lon   0     50f
cdivp   lop   0     30f
cdivn   lon   0     30f

* Differential test current
itest   outn  outp  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
shell rm -f tank.dat
op
ac lin 1251 1.5g 4.0g
let zre = real(v(outp) - v(outn))
let zim = imag(v(outp) - v(outn))
wrdata tank.dat zre zim
.endc
.end
