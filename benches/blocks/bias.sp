Bias block at one corner

.include cells/bias.spice

* supply, ramped for start-up
.param ramp=1u
Vdd VDD 0 dc {vdd} ac 1 pwl(0 0 {ramp} {vdd})
Vblock VDD block 0

* power-down from the host's register through its output resistance, low
* unless pd_rise and pd_fall are brought inside a run
.param pd_rise=1 pd_fall=2
Vpower pdlevel 0 pwl(0 0 {pd_rise} 0 {pd_rise + 10n} {vdd} {pd_fall} {vdd} {pd_fall + 10n} 0)
Rpower pdlevel pd 1k

* device under test
Xdut vbn vref ibias block 0 pd bias

* IBIAS load
Vload VDD load 0
XL ibias ibias load load sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbn load, 60 unit fingers with drains on the supply
XLOAD VDD vbn 0 0 sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* vref load, 10 pF standing in for Cint
XCINT1 vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCINT2 vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCINT3 vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCINT4 vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCINT5 vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCINT6 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=30

.save vbn vref i(vblock) i(vload)

.control
set num_threads=1

* operating point and supply ripple
op
let vbn_v = v(vbn)
let vref_v = v(vref)
print vbn_v vref_v
ac dec 50 1k 100meg
if length(frequency) > 1
  let vref_ripple_db = vecmax(db(v(vref)))
  let vbn_ripple_db = vecmax(db(v(vbn)))
  print vref_ripple_db vbn_ripple_db
end

* start-up after a 1 ms ramp, settled currents at its end
alterparam ramp=1m
reset
tran 1u 1.1m
let last = length(time) - 1
if time[last] > 1.099e-3
  let iref_1ms_ua = i(vload)[last] * 1e6
  let iref_ua = iref_1ms_ua
  let idd_ua = i(vblock)[last] * 1e6
  let itotal_ua = idd_ua + iref_ua
  print iref_1ms_ua iref_ua idd_ua itotal_ua
end

* Start-up after a 1 us ramp, then power-down from 20 us to 60 us. The run
* before PD rises is the fast start-up, so no separate run repeats it.
alterparam ramp=1u
alterparam pd_rise=20u
alterparam pd_fall=60u
reset
tran 20n 100u 0 100n
let last = length(time) - 1
if time[last] > 99.9e-6
  let iblock = i(vblock) + i(vload)
  let ibias = i(vload)
  meas tran ibias_before avg ibias from=15u to=19.5u
  meas tran idd_pd avg iblock from=50u to=60u
  meas tran vref_pd avg v(vref) from=50u to=60u
  meas tran vbn_pd avg v(vbn) from=50u to=60u
  meas tran ibias_settled avg ibias from=90u to=100u
  let iref_1us_ua = ibias_before * 1e6
  let idd_pd_na = abs(idd_pd) * 1e9
  let vref_pd_mv = abs(vref_pd) * 1e3
  let vbn_pd_mv = abs(vbn_pd) * 1e3
  let ibias_settled_ua = ibias_settled * 1e6
  print iref_1us_ua idd_pd_na vref_pd_mv vbn_pd_mv ibias_settled_ua

  * wake-up, the last time after PD falls that IBIAS is 10 % or more from its value before PD rose
  let after = time ge 60u
  let index = vector(length(time))
  let ibias_out = after * (abs(ibias - ibias_before) ge 0.1 * abs(ibias_before))
  let ibias_last = vecmax(ibias_out * index)
  let ibias_wake_us = (time[ibias_last] - 60u) * 1e6
  let ibias_wake_us = ibias_wake_us * (ibias_wake_us gt 0)

  * IBIAS must be back at its running level; a wake into another level or none takes the whole window
  if abs(ibias_settled / ibias_before - 1) ge 0.1
    echo "bias: IBIAS is not back at its running level by the end of the run"
    let ibias_wake_us = 40
  end
  print ibias_wake_us
end
.endc
.end
