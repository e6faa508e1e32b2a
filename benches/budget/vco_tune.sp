* budget step: settled tuning curve of one band and the control input
* ----------------------------------------------------------------------------
* vco_tune.sp  --  frequency over vctrl and the control input capacitance
* ----------------------------------------------------------------------------
* tune.dat columns: vctrl_v f_hz (band {band}, 0.30 to 0.80 V)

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
* vctrl starts at 0.55 V for the operating point of the input capacitance,
* holds 0.30 V from 10 to 150 ns while the oscillation settles, then steps by
* 50 mV every 24 ns. The varactor gates follow a step with a time constant
* of about 6 ns, so each step is read over its last 4 ns.
vctl    vcs   0     dc 0.55 ac 1 pwl(0 0.55 10n 0.55 10.1n 0.30 150n 0.30 150.1n 0.35 174n 0.35 174.1n 0.40
+ 198n 0.40 198.1n 0.45 222n 0.45 222.1n 0.50 246n 0.50 246.1n 0.55 270n 0.55 270.1n 0.60
+ 294n 0.60 294.1n 0.65 318n 0.65 318.1n 0.70 342n 0.70 342.1n 0.75 366n 0.75 366.1n 0.80
+ 390n 0.80)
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
* VCO, tank and buffer with its loads
* ----------------------------------------------------------------------------
xcore   outp outn vctrl b0 b1 b2 b3 ibc vdd vss  vco_core
xind    outp outn                                vco_ind
xbuf    outp outn lop lon ibb vdd vss            vco_buf
clop    lop   0     50f
clon    lon   0     50f
cdivp   lop   0     30f
cdivn   lon   0     30f

* Small differential offset to start the oscillation
.ic v(outp)=0.6 v(outn)=0.5

.save v(outp) v(outn) i(vctl)

* trapezoidal with a 5 ps limit, as vco_bands
.option method=trap reltol=1e-4

.control
set num_threads=1
shell rm -f tune.dat

* control input at 0.55 V, oscillator not started
op
ac lin 1 10meg 10meg
let zin = -1 / i(vctl) - 200
let cin = -1 / (2 * pi * 10e6 * imag(zin))
echo "cin_f = $&cin"

* tuning curve
tran 25p 390n 0 5p
let vd = v(outp) - v(outn)
let lines = 0
let k = 0
while k < 11
  let tend = 150e-9 + k * 24e-9
  let vk = 0.30 + 0.05 * k
  let tdel = tend - 4e-9
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=$&tdel
  meas tran tb when vd=0 rise=9 td=$&tdel
  if (tb > ta) & (ta > tdel) & (tb < tend)
    let fk = 8 / (tb - ta)
    echo "$&vk $&fk" >> tune.dat
    let lines = lines + 1
  end
  let k = k + 1
end
echo "tune_points = $&lines"
.endc
.end
