cp_stab: replica amplifier and follower loop gain, step response
* ----------------------------------------------------------------------------
* cp_stab.sp  --  replica amplifier and follower loop gain
* ----------------------------------------------------------------------------
* cp_loop.dat, and cp_loop_LOOP_OUT.dat for LOOP replica or follower and OUT
* 0.3, 0.55 or 0.8: f_hz re im of the loop gain T, large and positive at low
* frequency. cp_loop.dat is the replica loop at 0.55 V.
* cp_step.dat columns: t_s v_replica_v v_out_v while out steps 0.3 to 0.8 V
* and back through 10 kohm.
*
* Each loop is broken at its 1 kohm test resistor, replica to sense for the
* amplifier and dummy to dummy_sense for the follower. A series voltage in
* that resistor is injected as its Norton pair of currents, then a shunt
* current at the amplifier side, and T is Middlebrook's combination of the
* two ratios.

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

* injections across the test resistors
ivolt  xcp.replica  xcp.sense        dc 0 ac 0
icurr  0            xcp.sense        dc 0 ac 0
ifollow_volt  xcp.dummy    xcp.dummy_sense  dc 0 ac 0
ifollow_curr  0            xcp.dummy_sense  dc 0 ac 0

.control
set num_threads=1
save xcp.replica xcp.sense xcp.dummy xcp.dummy_sense out
shell rm -f cp_loop.dat cp_loop_*.dat

* ============================================================================
* Loop gain
* ============================================================================
* A vector lives in the plot of its analysis, so each first run's plot name
* is kept to reach its vectors from the second.
foreach level 0.3 0.55 0.8
  alter vout dc = $level

  * replica amplifier, voltage injection of about 1 kV through 1 kohm
  alter ivolt acmag = 1
  ac dec 20 100 10g
  set first = $curplot
  let rtest = real(v(xcp.sense)[0] - v(xcp.replica)[0])
  let forward = v(xcp.sense)
  let tv = -(forward - rtest) / forward
  alter ivolt acmag = 0

  * replica amplifier, 1 A into sense
  alter icurr acmag = 1
  ac dec 20 100 10g
  let ireturn = (v(xcp.sense) - v(xcp.replica)) / {$first}.rtest
  let ti = ireturn / (1 - ireturn)
  let t = ({$first}.tv * ti - 1) / ({$first}.tv + ti + 2)
  alter icurr acmag = 0
  let tre = real(t)
  let tim = imag(t)
  let freq = real(frequency)
  set file = cp_loop_replica_{$level}.dat
  let k = 0
  while k < length(freq)
    let fk = freq[k]
    let rk = tre[k]
    let ik = tim[k]
    echo "$&fk $&rk $&ik" >> $file
    let k = k + 1
  end

  * follower, voltage injection
  alter ifollow_volt acmag = 1
  ac dec 20 100 10g
  set first = $curplot
  let rtest = real(v(xcp.dummy_sense)[0] - v(xcp.dummy)[0])
  let forward = v(xcp.dummy_sense)
  let tv = -(forward - rtest) / forward
  alter ifollow_volt acmag = 0

  * follower, 1 A into dummy_sense
  alter ifollow_curr acmag = 1
  ac dec 20 100 10g
  let ireturn = (v(xcp.dummy_sense) - v(xcp.dummy)) / {$first}.rtest
  let ti = ireturn / (1 - ireturn)
  let t = ({$first}.tv * ti - 1) / ({$first}.tv + ti + 2)
  alter ifollow_curr acmag = 0
  let tre = real(t)
  let tim = imag(t)
  let freq = real(frequency)
  set file = cp_loop_follower_{$level}.dat
  let k = 0
  while k < length(freq)
    let fk = freq[k]
    let rk = tre[k]
    let ik = tim[k]
    echo "$&fk $&rk $&ik" >> $file
    let k = k + 1
  end
end
shell cp cp_loop_replica_0.55.dat cp_loop.dat
alter vout dc = 0.55

* ============================================================================
* Step response
* ============================================================================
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
