Offset loop at one corner

.include cells/offset_loop.spice

* power-down from the host's register through its output resistance, low
* unless pd_rise is brought inside a run
.param pd_rise=1
Vpower pdlevel 0 pwl(0 0 {pd_rise} 0 {pd_rise + 10n} {vdd})
Rpower pdlevel pd 1k

* supplies and bias unit, which stops Iref and pulls vbn and vref to ground in power-down
Vdd VDD 0 {vdd}
Vaux AUX 0 {vdd}
Iref AUX vbn pwl(0 20u {pd_rise} 20u {pd_rise + 10n} 0)
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMvbn_off vbn pd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bias block's own vbn switch
Vref vref 0 pwl(0 1.15 {pd_rise} 1.15 {pd_rise + 1u} 0)

* post-amplifier output level, a fixed drop from VDD
Vcm cm 0 {vdd - 0.25}

* loop closed through a stand-in for the front end
* Sinking more from the main TIA input lowers OUTP - OUTN, so the stand-in's gain is -0.75.
* Cgate stands for the injection pair's gates.
Xdut senp senn vctl vctl vref vbn VDD 0 pd offset_loop
Vprobe fwd vctl dc 0 ac 0
Iprobe 0 fwd dc 0 ac 0
Cgate fwd 0 100f
Ep outp cm fwd vref -0.375
En outn cm fwd vref 0.375

* post-amplifier output resistance
Rp outp senp 500
Rn outn senn 500

* open loop, output held at vref
Vid ip cm dc 0 ac 0
Eid in cm ip cm -1
Xgm ip in vhold vhold vref vbn AUX 0 0 offset_loop
Vhold vhold vref dc 0
Xgo cm cm vdrive vdrive vref vbn AUX 0 0 offset_loop
Vdrive vdrive vref dc 0 ac 0

* open loop, large differential input
Vlarge large 0 0.2
Ehp hp cm large 0 0.5
Ehn hn cm large 0 -0.5
Xhigh hp hn vhigh vhigh vref vbn AUX 0 0 offset_loop
Xlow hn hp vlow vlow vref vbn AUX 0 0 offset_loop

.control
set num_threads=1
save vctl senp senn vhigh vlow aux fwd xdut.loadp i(vdd) i(vprobe) i(vhold) i(vdrive)

* operating point
op
let vctl_v = v(vctl)
let vctl_min_v = v(vlow)
let vctl_max_v = v(vhigh)
let offset_mv = abs(v(senp) - v(senn)) * 1000
let vctl_floor_mv = abs(v(vlow)) * 1000
let vctl_ceiling_mv = abs(v(aux) - v(vhigh)) * 1000
print vctl_v vctl_min_v vctl_max_v offset_mv vctl_floor_mv vctl_ceiling_mv

* supply current and idle stability
* The load followers oscillate if their compensation is lost, so loadp must stay still here.
tran 10n 4u
meas tran idd_avg avg i(vdd) from=2u to=4u
meas tran loadp_pp pp v(xdut.loadp) from=1u to=4u
let idd_ua = -idd_avg * 1e6
let loadp_pp_mv = loadp_pp * 1000
print idd_ua loadp_pp_mv

* gm and output conductance
alter @vid[acmag] = 0.5
alter @vdrive[acmag] = 1
ac lin 1 10m 10m
let ota_gm_us = abs(i(vhold)) * 1e6
let ota_go_ns = abs(i(vdrive)) * 1e9
let ota_gain_db = db(ota_gm_us / ota_go_ns * 1e3)
print ota_gm_us ota_go_ns ota_gain_db
alter @vid[acmag] = 0
alter @vdrive[acmag] = 0

* loop gain by double injection, voltage run
alter @vprobe[acmag] = 1
ac dec 100 10m 1g
let tv = -v(vctl) / v(fwd)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0

* current run, then the combination
alter @iprobe[acmag] = 1
ac dec 100 10m 1g
let is = -i(vprobe)
let ti = -is / (is + 1)
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_gain_db = db(loop_mag[0])
print loop_gain_db
let ugf_hz = -1
meas ac ugf_hz when loop_mag=1 fall=last
if ugf_hz > 0
  meas ac phase_ugf find loop_phase at=ugf_hz
  let loop_ugf_khz = ugf_hz / 1e3
  let offset_pm_deg = 180 + phase_ugf
  print loop_ugf_khz offset_pm_deg
end

* power-down from 5 us, supply current once vctl and the OTA have settled
alterparam pd_rise=5u
reset
tran 20n 45u 0 100n
meas tran idd_pd avg i(vdd) from=35u to=45u
meas tran vctl_pd avg v(vctl) from=35u to=45u
let idd_pd_na = abs(idd_pd) * 1e9
let vctl_pd_mv = abs(vctl_pd) * 1e3
print idd_pd_na vctl_pd_mv
.endc
.end
