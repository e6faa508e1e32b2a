bias_dc: bias output currents over the load diode voltages
* ----------------------------------------------------------------------------
* bias_dc.sp  --  bias output currents and supply current
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vddload vddload 0 {vdd}

* ============================================================================
* Diode loads
* ============================================================================
xbias ibias ib_vco ib_buf ib_div2 ib_cml ib_cp vdd 0 bias

* reference current, 1 Mohm source resistance
iref 0 ibias 20u
rref ibias 0 1meg

* The NMOS load diodes sit on 0.15 V so that they land mid-range.
vlift lift 0 0.15

vsense1 ib_vco vco_load 0
xload1 vco_load vco_load vddload vddload sg13_lv_pmos w=8u l=1u ng=2
vsense2 ib_buf buf_load 0
xload2 buf_load buf_load lift 0 sg13_lv_nmos w=8u l=1u ng=2
vsense3 ib_div2 div2_load 0
xload3 div2_load div2_load lift 0 sg13_lv_nmos w=8u l=1u ng=2
vsense4 ib_cml cml_load 0
xload4 cml_load cml_load lift 0 sg13_lv_nmos w=8u l=1u ng=2
vsense5 ib_cp cp_load 0
xload5 cp_load cp_load lift 0 sg13_lv_nmos w=8u l=1u ng=2

* ============================================================================
* Compliance copy
* ============================================================================
* A second copy, on its own supply, has its outputs forced across the whole
* diode range (sources 0.4 to 0.7 V, sink 0.8 to 0.4 V under vdd) as vspan
* goes 0 to 1.
vddspan vddspan 0 {vdd}
xspan span_ibias span_vco span_buf span_div2 span_cml span_cp vddspan 0 bias
ispan 0 span_ibias 20u
rspan span_ibias 0 1meg

vspan vspan 0 0
bsink sink_force 0 v = v(vddload) - 0.8 + 0.4 * v(vspan)
vsinkmeter sink_force span_vco 0
bsource source_force 0 v = 0.4 + 0.3 * v(vspan)
vsourcemeter source_force span_buf 0

* unused outputs
rdiv2 span_div2 0 25k
rcml span_cml 0 25k
rcp span_cp 0 25k

.control
set num_threads=1
save i(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsinkmeter) i(vsourcemeter)

* currents into the diode loads
op
let ib_vco_ua = -1e6 * i(vsense1)
let ib_buf_ua = 1e6 * i(vsense2)
let ib_div2_ua = 1e6 * i(vsense3)
let ib_cml_ua = 1e6 * i(vsense4)
let ib_cp_ua = 1e6 * i(vsense5)
let idd_ua = -1e6 * i(vdd)
print ib_vco_ua ib_buf_ua ib_div2_ua ib_cml_ua ib_cp_ua idd_ua

* spread over the diode ranges
dc vspan 0 1 0.1
let sink_ua = 1e6 * i(vsinkmeter)
let source_ua = -1e6 * i(vsourcemeter)
let sink_error = vecmax(abs(sink_ua - 20))
let source_error = vecmax(abs(source_ua - 20))
* worse of the two, in percent of 20 uA
let ib_spread_pct = 5 * (sink_error + source_error + abs(sink_error - source_error)) / 2
print ib_spread_pct
.endc
.end
