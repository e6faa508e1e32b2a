* vco_bands: frequency of every band over vctrl
* ----------------------------------------------------------------------------
* vco_bands.sp  --  VCO frequency over band code and vctrl
* ----------------------------------------------------------------------------
* bands.dat columns: band vctrl_v f_hz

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
* The loop below sets the bits; vctrl steps from 0.30 to 0.80 V, 150 ns at the
* first step and 8 ns at each later one.
vbit0   bd0   0     0
vbit1   bd1   0     0
vbit2   bd2   0     0
vbit3   bd3   0     0
rbit0   bd0   b0    300
rbit1   bd1   b1    300
rbit2   bd2   b2    300
rbit3   bd3   b3    300

vctl    vcs   0     pwl(0 0.30 150n 0.30 150.1n 0.35 158n 0.35 158.1n 0.40 166n 0.40 166.1n 0.45
+ 174n 0.45 174.1n 0.50 182n 0.50 182.1n 0.55 190n 0.55 190.1n 0.60 198n 0.60 198.1n 0.65
+ 206n 0.65 206.1n 0.70 214n 0.70 214.1n 0.75 222n 0.75 222.1n 0.80)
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

* Small differential offset to start the oscillation
.ic v(outp)=0.6 v(outn)=0.5

.save v(outp) v(outn)

* Trapezoidal steps of at most 5 ps keep the oscillation within 0.1% of a
* 1 ps run. Gear at 25 ps read band 0 0.36% low.
.option method=trap reltol=1e-4

.csparam supply = {vdd}

.control
set num_threads=1
shell rm -f bands.dat

* counters live in the const plot, since each band's run is destroyed
setplot const
let lines = 0
let fail = 0
let band = 0
while band < 16
  setplot const
  let bit0 = supply * (band % 2 >= 1)
  let bit1 = supply * (band % 4 >= 2)
  let bit2 = supply * (band % 8 >= 4)
  let bit3 = supply * (band >= 8)
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  tran 25p 230n 0 5p
  let vd = v(outp) - v(outn)

* one frequency per step, from four periods at its end
  let k = 0
  while k < 11
    let tend = 150e-9 + k * 8e-9
    let vk = 0.30 + 0.05 * k
    let tdel = tend - 2.8e-9
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=1 td=$&tdel
    meas tran tb when vd=0 rise=5 td=$&tdel
    if (tb > ta) & (ta > tdel)
      let fk = 4 / (tb - ta)
      echo "$&band $&vk $&fk" >> bands.dat
      let const.lines = const.lines + 1
    else
      let const.fail = const.fail + 1
    end
    let k = k + 1
  end
  destroy $curplot
  setplot const
  let band = band + 1
end

echo "bands_points = $&lines"
echo "bands_failed = $&fail"
.endc
.end
