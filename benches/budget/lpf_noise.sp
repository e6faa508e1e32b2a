* budget step: filter transimpedance and resistor noise at vctrl
* ----------------------------------------------------------------------------
* lpf_noise.sp  --  filter transimpedance and its noise at vctrl
* ----------------------------------------------------------------------------
.param cvco = 1p

iin     0 vcp dc 0 ac 1
vbias   bias 0 0.55
rdc     vcp bias 1t
xlpf    vcp vc2 vctrl 0  lpf
cvco    vctrl 0 {cvco}

.control
set num_threads=1
set wr_singlescale
op

* transimpedance: f, re, im in ohm
ac dec 20 1k 1g
let zre = real(v(vctrl))
let zim = imag(v(vctrl))
wrdata lpf_z.dat zre zim

* resistor noise at vctrl: f, V/sqrt(Hz)
noise v(vctrl) iin dec 10 1k 1g
setplot noise1
wrdata lpf_noise.dat onoise_spectrum
.endc
.end
