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

* start-up after a 1 us ramp
tran 20n 20u
let last = length(time) - 1
if time[last] > 19.9e-6
  let iref_1us_ua = i(vload)[last] * 1e6
  print iref_1us_ua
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

* power-down from 20 us to 100 us after a 1 us ramp
alterparam ramp=1u
alterparam pd_rise=20u
alterparam pd_fall=100u
reset
tran 20n 160u 0 100n
let last = length(time) - 1
if time[last] > 159.9e-6
  let iblock = i(vblock) + i(vload)
  let ibias = i(vload)
  meas tran idd_pd avg iblock from=90u to=100u
  meas tran vref_pd avg v(vref) from=90u to=100u
  meas tran vbn_pd avg v(vbn) from=90u to=100u
  meas tran ibias_before avg ibias from=10u to=20u
  meas tran ibias_settled avg ibias from=150u to=160u
  let idd_pd_ua = idd_pd * 1e6
  let vref_pd_mv = abs(vref_pd) * 1e3
  let vbn_pd_mv = abs(vbn_pd) * 1e3
  let ibias_before_ua = ibias_before * 1e6
  let ibias_settled_ua = ibias_settled * 1e6
  print idd_pd_ua vref_pd_mv vbn_pd_mv ibias_before_ua ibias_settled_ua

  * wake-up, the last time after pd falls that IBIAS is 10 % from its settled value
  let ibias_error = abs(ibias - ibias_settled) / abs(ibias_settled)
  meas tran ibias_in when ibias_error=0.1 fall=last from=100u
  let ibias_wake_us = (ibias_in - 100u) * 1e6
  print ibias_wake_us
end
.endc
.end
