* loop_tran: whole PLL on transistors, band search and lock from a cold start
* ----------------------------------------------------------------------------
* loop_tran.sp  --  calibration and lock from a cold start
* ----------------------------------------------------------------------------
.include ../spice/pll_core.spice

.param fref    = 50e6
.param tref    = {1 / fref}
.param cycles  = 220
.param reset   = 14
.param tstop   = {cycles * tref}
.param tramp   = 100n
.param accurate = 0
.csparam accurate = {accurate}

* ----------------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------------
* Every node starts at 0 V (uic) and the supply ramps, so the hold switches
* must pull vctrl to vcal on their own.
vsup    vsrc 0 pwl(0 0 {tramp} {vdd})
vss     vss 0 0

* bond wire to the IP's vdd
rwire   vsrc wire 0.5
lwire   wire vdd 1n

vref    ref_src 0 pulse(0 {vdd} {tramp + 5n} 100p 100p {tref / 2 - 100p} {tref})
rref    ref_src ref_in 50

iib     0 ibias pwl(0 0 {tramp} 20u)
rib     ibias 0 1meg

vcal    cal_src 0 0.55
rcal    cal_src vcal 200

* Reset covers the 100 ns ramp and the varactor bias filter, which brings
* the VCO within 1 MHz 160 ns after the ramp at cold.
vrst    rst_n 0 pwl(0 0 {reset * tref} 0 {reset * tref + 100p} {vdd})

* ----------------------------------------------------------------------------
* PLL and its loads
* ----------------------------------------------------------------------------
xpll    vdd vss ref_in ibias vcal lo_p lo_n ref_ck div10
+       band0 band1 band2 band3 hold div_rst  pll_core
clop    lo_p 0 50f
clon    lo_n 0 50f

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------
* Vector order is MSB first: din = {rst_n, div10, ref_ck}.
aadc    [rst_n div10 ref_ck] [rst_d div10_d ref_d] to_logic
acal    [rst_d div10_d ref_d] [done_d drst_d hold_d b3_d b2_d b1_d b0_d] cal_ctrl
adac    [done_d drst_d hold_d b3_d b2_d b1_d b0_d]
+       [done div_rst hold band3 band2 band1 band0] from_logic
rdone   done 0 1meg

.model to_logic   adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model cal_ctrl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"] delay=50p
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Trapezoidal integration reads an LC oscillator slow by about (w h)^2 / 12,
* so the step is held to 10 ps (VCO 0.2% slow, 0.6% at 20 ps).
.tran 20p {tstop} 0 10p uic
.option method=trap reltol=5e-4
.csparam tstop = {tstop}

.control
set num_threads=1

* ngspice drops trtol to 1 when XSPICE devices are present, which triples the
* time points. 7 is its own default, and the step limit sets the accuracy.
set xtrtol=7

save ref_ck xpll.fb xpll.vctrl lo_p lo_n hold rst_n vdd vsrc vsup#branch
shell 'date +%s.%N > wall.txt'

* make loop-accuracy: the same run with a 5 ps step limit (VCO 0.05% slow)
if accurate > 0
  tran 20p $&tstop 0 5p uic
else
  run
end
shell 'date +%s.%N >> wall.txt'

* supply power at the ideal source, wire loss included, last 20 cycles
let t_end = time[length(time) - 1]
let t_from = t_end - 20 * 20e-9
let supply_power = -v(vsrc) * i(vsup)
meas tran supply_avg avg supply_power from=$&t_from to=$&t_end
let power_mw = supply_avg * 1e3
echo "power_mw = $&power_mw"

* peak-to-peak ripple on the IP's vdd, last 20 cycles
meas tran vdd_max max v(vdd) from=$&t_from to=$&t_end
meas tran vdd_min min v(vdd) from=$&t_from to=$&t_end
let vdd_ripple_mv = (vdd_max - vdd_min) * 1e3
echo "vdd_ripple_mv = $&vdd_ripple_mv"

* waveforms for the Tcl measurements: t ref fb vctrl lo_p lo_n hold rst_n
linearize ref_ck xpll.fb xpll.vctrl lo_p lo_n hold rst_n
set wr_singlescale
set wr_vecnames
wrdata loop.dat ref_ck xpll.fb xpll.vctrl lo_p lo_n hold rst_n
.endc
.end
