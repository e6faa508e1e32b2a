* vco_noise: tank impedance of every band
* ----------------------------------------------------------------------------
* tank_ac.sp  --  differential tank impedance, pair held off
* ----------------------------------------------------------------------------
* tank.dat columns: band f_hz re_ohm im_ohm (vctrl 0.55 V, 1.5 to 4.0 GHz)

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
rctl    vcs   vctrl 1k
cctl    vctrl 0     1.5p
.param  code=0
vb0     b0    0     {vdd * (floor(code / 1) % 2)}
vb1     b1    0     {vdd * (floor(code / 2) % 2)}
vb2     b2    0     {vdd * (floor(code / 4) % 2)}
vb3     b3    0     {vdd * (floor(code / 8) % 2)}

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
shell rm -f tank.dat

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1251 1.5g 4.0g

  let zre = real(v(outp) - v(outn))
  let zim = imag(v(outp) - v(outn))
  let freq = real(frequency)
  let k = 0
  while k < length(freq)
    let fk = freq[k]
    let rk = zre[k]
    let ik = zim[k]
    echo "$code $&fk $&rk $&ik" >> tank.dat
    let k = k + 1
  end
  destroy all
end
.endc
.end
