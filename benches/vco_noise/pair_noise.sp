* vco_noise: short-circuit noise current of the biased pair
* ----------------------------------------------------------------------------
* pair_noise.sp  --  differential noise current of the active core
* ----------------------------------------------------------------------------
* pair.dat columns: f_hz in2_a2_per_hz (band {band}, vctrl 0.55 V)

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
* Control and band
* ----------------------------------------------------------------------------
vctl    vcs   0     dc 0.55 ac 0
rctl    vcs   vctrl 200
vb0     b0    0     {vdd * (floor(band / 1) % 2)}
vb1     b1    0     {vdd * (floor(band / 2) % 2)}
vb2     b2    0     {vdd * (floor(band / 4) % 2)}
vb3     b3    0     {vdd * (floor(band / 8) % 2)}

* ----------------------------------------------------------------------------
* Core, buffer load and the short
* ----------------------------------------------------------------------------
* The inductor is left out because its loss noise is the tank term of the
* estimate. The 0 V short holds the pair below oscillation at its bias point.
xcore   outp outn vctrl b0 b1 b2 b3 ibc vdd vss  vco_core
xbuf    outp outn lop lon ibb vdd vss            vco_buf
clop    lop   0     50f
clon    lon   0     50f
cdivp   lop   0     30f
cdivn   lon   0     30f
vshort  outp  outn  0
hsense  sense 0     vshort 1

* KLU gives wrong .noise results, so the Sparse solver is selected.
.option sparse

.control
set num_threads=1
shell rm -f pair.dat
noise v(sense) vctl dec 20 1k 10g
setplot noise1
let freq = real(frequency)
let in2 = onoise_spectrum * onoise_spectrum
let k = 0
while k < length(freq)
  let fk = freq[k]
  let nk = in2[k]
  echo "$&fk $&nk" >> pair.dat
  let k = k + 1
end
.endc
.end
