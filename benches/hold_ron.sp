hold_ron: calibration hold switch resistance and leakage
* ----------------------------------------------------------------------------
* hold_ron.sp  --  hold switch on resistance and off leakage
* ----------------------------------------------------------------------------

xhold hold vcal vctrl vc2 vdd 0 vhold
xlpf vcp vc2 vctrl 0 lpf

vdd vdd 0 {vdd}

* hold from a buffer stand-in
vhold holdsrc 0 {vdd}
rhold holdsrc hold 500

* calibration reference, 200 ohm source
vref ref 0 0.55
rref ref vcal 200

* Both outputs are forced to the same aim, 10 mV under the reference, so the
* filter between them carries no current and each ammeter reads one switch.
vaim aim ref -10m
ectrl ctrlforce 0 aim 0 1
vctrlsense ctrlforce vctrl 0
evc2 vc2force 0 aim 0 1
vvc2sense vc2force vc2 0

.control
set num_threads=1
save vcal vctrl vc2 i(vctrlsense) i(vvc2sense)

* on resistance over the control range
dc vref 0.3 0.8 0.05
let ron_ctrl = (v(vctrl) - v(vcal)) / i(vctrlsense)
let ron_vc2 = (v(vc2) - v(vcal)) / i(vvc2sense)
let ron_a = vecmax(ron_ctrl)
let ron_b = vecmax(ron_vc2)
let ron_worst = (ron_a + ron_b + abs(ron_a - ron_b)) / 2
let ron_low = vecmin(ron_ctrl) + vecmin(ron_vc2) - abs(vecmin(ron_ctrl) - vecmin(ron_vc2))
if ron_low > 0
  echo "ron_max_ohm = $&ron_worst"
else
  echo "hold_ron: on resistance not positive"
end

* off leakage with the outputs at 0.3 to 0.8 V
alter vhold dc = 0
dc vaim -0.25 0.25 0.05
let leak_a = vecmax(abs(i(vctrlsense)))
let leak_b = vecmax(abs(i(vvc2sense)))
let leak_na = 1e9 * (leak_a + leak_b + abs(leak_a - leak_b)) / 2
echo "leak_max_na = $&leak_na"
.endc
.end
