* budget step: pump current and its noise with both sources on
* ----------------------------------------------------------------------------
* cp_noise.sp  --  pump current and output noise current
* ----------------------------------------------------------------------------
vsup    vdd 0 {vdd}
iib     vdd ib 20u
rib     vdd ib 1meg

* switch drive: selector 1 turns a side on
vsel_up sel_up 0 dc 1 ac 1
vsel_dn sel_dn 0 1
bup     up 0 v = {vdd} * v(sel_up)
bupb    upb 0 v = {vdd} * (1 - v(sel_up))
bdn     dn 0 v = {vdd} * v(sel_dn)
bdnb    dnb 0 v = {vdd} * (1 - v(sel_dn))

xcp     up upb dn dnb out ib vdd 0  cp
vsense  out hold 0
vhold   hold 0 0.55

* output noise current as a voltage across 1 ohm
hsense  sense 0 vsense 1
rsense  sense 0 1g

.control
set num_threads=1
set wr_singlescale

* spectrum with both sources on: f, output noise in A/sqrt(Hz)
op
let icp_both = i(vsense)
echo "icp_both = $&icp_both"
noise v(sense) vsel_up dec 10 1k 1g
setplot noise1
wrdata cp_noise.dat onoise_spectrum

* one side at a time
alter vsel_dn dc=0
op
let icp_up = i(vsense)
echo "icp_up = $&icp_up"
alter vsel_dn dc=1
alter vsel_up dc=0
op
let icp_down = -i(vsense)
echo "icp_down = $&icp_down"
.endc
.end
