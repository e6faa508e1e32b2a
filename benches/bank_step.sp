* bank_step: VCO frequency in the count window after the MSB is set
* ----------------------------------------------------------------------------
* bank_step.sp  --  bank switch settling against the count window
* ----------------------------------------------------------------------------
* The search sets a trial bit, waits one reference cycle and counts over the
* next 16. Bit 3 is set at 100 ns here and the mean frequency over 700
* periods from 120 ns is compared with the same band started settled.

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
vbit3   bd3   0     pwl(0 0 100n 0 100.1n {vdd})
rbit0   vss   b0    300
rbit1   vss   b1    300
rbit2   vss   b2    300
rbit3   bd3   b3    300
vctl    vcs   0     0.55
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
.option method=gear reltol=1e-4
.save v(outp) v(outn)
.csparam supply = {vdd}

.control
set num_threads=1

* bit 3 stepped at 100 ns
tran 25p 440n
let vd = v(outp) - v(outn)
meas tran t_first when vd=0 rise=1 td=120n
meas tran t_last when vd=0 rise=701 td=120n
let f_step = 700 / (t_last - t_first)
set f_step = "$&f_step"

* bit 3 set from the start
alter vbit3 pwl = [ 0 $&supply 440n $&supply ]
tran 25p 440n
let vd = v(outp) - v(outn)
meas tran t_first when vd=0 rise=1 td=120n
meas tran t_last when vd=0 rise=701 td=120n
let f_settled = 700 / (t_last - t_first)

let step_error_mhz = ($f_step - f_settled) / 1e6
let step_error_counts = step_error_mhz / 31.25
let f_settled_mhz = f_settled / 1e6
echo "f_settled_mhz = $&f_settled_mhz"
echo "step_error_mhz = $&step_error_mhz"
echo "step_error_counts = $&step_error_counts"
.endc
.end
