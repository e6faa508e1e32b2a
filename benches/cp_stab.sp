cp_stab: replica amplifier loop gain and step response
* ----------------------------------------------------------------------------
* cp_stab.sp  --  replica amplifier loop gain and step
* ----------------------------------------------------------------------------
* cp_loop.dat columns: f_hz re im of the loop gain T, large and positive at
* low frequency.
* cp_step.dat columns: t_s v_replica_v v_out_v while out steps 0.3 to 0.8 V
* and back through 10 kohm.
*
* The loop is broken at the pump's 1 kohm test resistor between its nets
* replica and sense (the amplifier input). A series voltage in that resistor
* is injected as its Norton pair of currents, then a shunt current at sense,
* and T is Middlebrook's combination of the two ratios.

xcp up upb dn dnb out ib vdd 0 cp

vdd vdd 0 {vdd}

* bias current, 1 Mohm source resistance
iib 0 ib 20u
rib ib 0 1meg

* PFD stand-in, both outputs idle through 100 ohm
vup upsrc 0 0
rup upsrc up 100
vupb upbsrc 0 {vdd}
rupb upbsrc upb 100
vdn dnsrc 0 0
rdn dnsrc dn 100
vdnb dnbsrc 0 {vdd}
rdnb dnbsrc dnb 100

* output, held at mid-range for AC and stepped for the transient
vout outsrc 0 dc 0.55 pulse(0.3 0.8 200n 2n 2n 600n 1.2u)
rout outsrc out 10k

* injections across the test resistor
ivolt xcp.replica xcp.sense dc 0 ac 1
icurr 0 xcp.sense dc 0 ac 0

.control
set num_threads=1
save xcp.replica xcp.sense out

* ============================================================================
* Loop gain
* ============================================================================
* voltage injection, 1 A through 1 kohm is about 1 kV in series
ac dec 20 100 10g
let rtest = real(v(xcp.sense)[0] - v(xcp.replica)[0])
let forward = v(xcp.sense)
let tv = -(forward - rtest) / forward

* current injection, 1 A into sense
alter ivolt acmag = 0
alter icurr acmag = 1
ac dec 20 100 10g
let ireturn = (v(xcp.sense) - v(xcp.replica)) / ac1.rtest
* ratio of the current returned toward the replica to that into the gates
let ti = ireturn / (1 - ireturn)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

let tre = real(t)
let tim = imag(t)
let freq = real(frequency)
shell rm -f cp_loop.dat
let k = 0
while k < length(freq)
  let fk = freq[k]
  let rk = tre[k]
  let ik = tim[k]
  echo "$&fk $&rk $&ik" >> cp_loop.dat
  let k = k + 1
end
let loop_dc_db = db(abs(t[0]))
let test_resistor_ohm = ac1.rtest
print test_resistor_ohm loop_dc_db

* ============================================================================
* Step response
* ============================================================================
alter icurr acmag = 0
tran 1n 1.2u
set wr_singlescale
set wr_vecnames = false
wrdata cp_step.dat v(xcp.replica) v(out)

* replica error just before each edge
let replica_error = v(xcp.replica) - v(out)
meas tran rise_error find replica_error at=780n
meas tran fall_error find replica_error at=1180n
.endc
.end
