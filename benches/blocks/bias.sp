Bias block at one corner

.include cells/bias.spice

* supply, ramped for start-up
.param ramp=1u
Vdd VDD 0 dc {vdd} ac 1 pwl(0 0 {ramp} {vdd})
Vblock VDD block 0

* device under test
Xdut vbn vref ibias block 0 bias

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
.endc
.end
