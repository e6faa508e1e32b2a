* vco_push: supply pushing of the VCO at DC and at 50 MHz
* ----------------------------------------------------------------------------
* vco_push.sp  --  VCO pushing, its ladder and core parts, and a 50 MHz tone
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* vstep and vtone move the whole supply, the band bits and the buffer bias.
vsup    vsrc  0     {vdd}
vtone   vtn   vsrc  sin(0 0 50meg 40n)
vstep   vdd   vtn   0
vss     vss   0     0
icore   ibc   vss   20u
rcore   ibc   vss   1meg
ibuf    vdd   ibb   20u
rbuf    vdd   ibb   1meg

* ----------------------------------------------------------------------------
* Control and band
* ----------------------------------------------------------------------------
* Band 6 (b1 and b2 set) runs nearest 2.5 GHz at 0.55 V at typical, and
* calibration picks it or band 5 by the VCO's phase in the count window.
vctl    vcs   0     0.55
rctl    vcs   vctrl 200
rb0     vss   b0    300
rb1     vdd   b1    300
rb2     vdd   b2    300
rb3     vss   b3    300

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

* ----------------------------------------------------------------------------
* Holds on the varactor bias
* ----------------------------------------------------------------------------
* Open (1 Tohm) until the core's own part is measured, then each filtered
* bias node is held at its operating point.
rhold1  xcore.vb1  hold1  1e12
rhold2  xcore.vb2  hold2  1e12
rhold3  xcore.vb3p hold3  1e12
rhold4  xcore.vb3n hold4  1e12
vhold1  hold1 0     0
vhold2  hold2 0     0
vhold3  hold3 0     0
vhold4  hold4 0     0

* Small differential offset to start the oscillation
.ic v(outp)=0.6 v(outn)=0.5

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xcore.vb1) v(xcore.vb2) v(xcore.vb3p) v(xcore.vb3n)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* DC pushing
* ----------------------------------------------------------------------------
* Each run settles for 105 ns, then counts 40 periods. The step limit is
* fixed so that the integration error is alike in every run and drops out
* of the differences. Frequencies are kept in shell variables, because
* destroy clears every vector. Case 0 is nominal, 1 and 2 move vdd by
* +10 and -10 mV, and 3 and 4 do the same with the holds closed.
set f_nominal = 0
set f_high = 0
set f_low = 0
set f_held_high = 0
set f_held_low = 0
foreach case 0 1 2 3 4
  if $case = 1
    alter vstep dc = 0.01
  end
  if $case = 2
    alter vstep dc = -0.01
  end
  if $case = 3
    alter vhold1 dc = $vb1_op
    alter vhold2 dc = $vb2_op
    alter vhold3 dc = $vb3p_op
    alter vhold4 dc = $vb3n_op
    alter rhold1 = 1e-3
    alter rhold2 = 1e-3
    alter rhold3 = 1e-3
    alter rhold4 = 1e-3
    alter vstep dc = 0.01
  end
  if $case = 4
    alter vstep dc = -0.01
  end
  tran 5p 125n 100n 10p
  if $case = 0
    let vb1 = v(xcore.vb1)[0]
    let vb2 = v(xcore.vb2)[0]
    let vb3p = v(xcore.vb3p)[0]
    let vb3n = v(xcore.vb3n)[0]
    set vb1_op = "$&vb1"
    set vb2_op = "$&vb2"
    set vb3p_op = "$&vb3p"
    set vb3n_op = "$&vb3n"
  end
  let vd = v(outp) - v(outn)
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=105n
  meas tran tb when vd=0 rise=41 td=105n
  let fk = 0
  if (tb > ta) & (ta > 105e-9)
    let fk = 40 / (tb - ta)
  end
  if $case = 0
    set f_nominal = "$&fk"
  end
  if $case = 1
    set f_high = "$&fk"
  end
  if $case = 2
    set f_low = "$&fk"
  end
  if $case = 3
    set f_held_high = "$&fk"
  end
  if $case = 4
    set f_held_low = "$&fk"
  end
  destroy all
end

let f0 = $f_nominal / 1e6
let f_up = $f_high / 1e6
let f_down = $f_low / 1e6
let f_held_up = $f_held_high / 1e6
let f_held_down = $f_held_low / 1e6
if (f0 > 0) & (f_up > 0) & (f_down > 0) & (f_held_up > 0) & (f_held_down > 0)
  let pushing = (f_up - f_down) / 0.02
  let core = (f_held_up - f_held_down) / 0.02
  let ladder = pushing - core
  echo "pushing_mhz_v = $&pushing"
  echo "ladder_mhz_v = $&ladder"
  echo "core_mhz_v = $&core"
  echo "f0_mhz = $&f0"
  echo "vb1_v = $vb1_op"
  echo "vb2_v = $vb2_op"
  echo "vb3p_v = $vb3p_op"
  echo "vb3n_v = $vb3n_op"
else
  echo "vco_push: a DC run did not oscillate"
end

* ----------------------------------------------------------------------------
* 50 MHz tone
* ----------------------------------------------------------------------------
* 10 mV on vdd from 40 ns. The post script counts the four tone cycles from
* 100 ns, first held (case 0) and then open (case 1).
shell rm -f ripple.dat ripple_held.dat tone.dat
echo "50e6 40e-9 0.01 100e-9 180e-9" > tone.dat
alter vstep dc = 0
alter @vtone[sin] = [ 0 10m 50meg 40n ]
foreach case 0 1
  if $case = 1
    alter rhold1 = 1e12
    alter rhold2 = 1e12
    alter rhold3 = 1e12
    alter rhold4 = 1e12
  end
  tran 5p 180n 90n 10p
  let vd = v(outp) - v(outn)
  if $case = 1
    wrdata ripple.dat vd
  else
    wrdata ripple_held.dat vd
  end
  destroy all
end
.endc
.end
