lpf_ac: loop filter transimpedance with the VCO input load
* ----------------------------------------------------------------------------
* lpf_ac.sp  --  loop filter transimpedance into vctrl
* ----------------------------------------------------------------------------
* lpf_z.dat columns: cload_f f_hz re_ohm im_ohm, where the impedance is
* v(vctrl) per ampere of AC current into vcp.

xlpf vcp vc2 vctrl 0 lpf

* pump current
ipump 0 vcp dc 0 ac 1

* VCO control input stand-in
cvco vctrl 0 1p

* The filter has no DC path of its own, so vctrl is biased at mid-range
* through 1 Gohm, which is 0.02% of the filter's impedance at 10 kHz.
vmid mid 0 0.55
rmid mid vctrl 1g

.control
set num_threads=1
save vctrl
shell rm -f lpf_z.dat

foreach cload 0.5e-12 1e-12 2e-12
  alter cvco $cload
  ac dec 20 10k 1g
  let zre = real(v(vctrl))
  let zim = imag(v(vctrl))
  let freq = real(frequency)
  let k = 0
  while k < length(freq)
    let fk = freq[k]
    let rk = zre[k]
    let ik = zim[k]
    echo "$cload $&fk $&rk $&ik" >> lpf_z.dat
    let k = k + 1
  end
end

* magnitude at the 1.3 MHz crossover, 2 pF load
meas ac z_crossover_ohm find vm(vctrl) at=1.3e6
.endc
.end
