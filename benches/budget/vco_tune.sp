* budget step: tuning slope and control input of the VCO
* ----------------------------------------------------------------------------
* vco_tune.sp  --  Kvco at 0.55 V and the control input capacitance
* ----------------------------------------------------------------------------
.param band = 8
.param b3 = {floor(band / 8)}
.param b2 = {floor(band / 4) - 2 * floor(band / 8)}
.param b1 = {floor(band / 2) - 2 * floor(band / 4)}
.param b0 = {band - 2 * floor(band / 2)}

vsup    vdd 0 {vdd}
iib     ib 0 20u
vb0     b0 0 {b0 * vdd}
vb1     b1 0 {b1 * vdd}
vb2     b2 0 {b2 * vdd}
vb3     b3 0 {b3 * vdd}
vvc     vctrl 0 dc 0.50 ac 1

xvco    tank_p tank_n vctrl b0 b1 b2 b3 ib vdd 0  vco_core
xind    tank_p tank_n  vco_ind
xbuf    tank_p tank_n lo_p lo_n ibuf vdd 0  vco_buf
ibuf    vdd ibuf 20u
clop    lo_p 0 80f
clon    lo_n 0 80f
ikick   0 tank_p pulse(0 200u 0.1n 10p 10p 200p 1)

.control
set num_threads=1

* control input capacitance, oscillator not started
op
ac lin 1 10meg 10meg
let cin = -imag(i(vvc)) / (2 * pi * 10e6)
echo "cin_f = $&cin"

* frequency at 0.50 V and 0.60 V; the bench takes Kvco from the two
tran 5p 25n
let vdiff = v(tank_p) - v(tank_n)
meas tran first when vdiff=0 rise=20
meas tran last when vdiff=0 rise=50
let f_low = 30 / (last - first)
echo "f_low = $&f_low"
alter vvc dc=0.60
tran 5p 25n
let vdiff = v(tank_p) - v(tank_n)
meas tran first when vdiff=0 rise=20
meas tran last when vdiff=0 rise=50
let f_high = 30 / (last - first)
echo "f_high = $&f_high"
.endc
.end
