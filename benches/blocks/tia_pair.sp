TIA pair at one corner

.include cells/tia_pair.spice
.include cells/postamp.spice

* supply and bias unit
Vdd VDD 0 {vdd} ac 0
Vmeter VDD vddc dc 0
Iref VDD vbn 20u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference and control, balanced
Vref vref 0 {1.15 + 0}
Vctl vctl vref dc 0

* photodiode on the main input, drawn as the dummy's MIM so that both inputs
* carry equal capacitors at every corner; Ccal is the trim's yardstick
Vpd pdbias 0 {vdd - 0.3}
XCpd inp pdbias sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
Ccal inp pdbias 1e-18
Iin 0 inp dc 0 ac 0
Iinn 0 inn dc 0 ac 0

* loop breaks with idle probes
Vtp inp fbp dc 0 ac 0
Itp 0 inp dc 0 ac 0
Vtn inn fbn dc 0 ac 0
Itn 0 inn dc 0 ac 0

* powered up, trim code 0
Vdown pd 0 dc 0
Vt0 t0 0 dc 0
Vt1 t1 0 dc 0
Vt2 t2 0 dc 0
Vt3 t3 0 dc 0
Vt4 t4 0 dc 0
Vt5 t5 0 dc 0

Xdut inp fbp inn fbn pdbias outp outn vctl vref vbn vddc 0 t0 t1 t2 t3 t4 t5 pd tia_pair

* next stage, main output on its inn
Vddl VDDL 0 {vdd} ac 0
Xload outn outp loadp loadn vbn VDDL 0 postamp

.control
set num_threads=1
save v(vdd) v(vbn) v(outp) v(outn) v(inp) v(inn) v(fbp) v(fbn) v(xdut.vddp) v(xdut.srcp) v(xdut.tail) i(vdd) i(vmeter) i(vtp) i(vtn)

* measure idle current and levels
tran 0.1n 20n
meas tran idd_pair avg i(vdd) from=10n to=20n
meas tran idd_core avg i(vmeter) from=10n to=20n
meas tran outp_v find v(outp) at=20n
meas tran vddp_v find v(xdut.vddp) at=20n
meas tran outn_v find v(outn) at=20n
meas tran inp_v find v(inp) at=20n
meas tran tail_v find v(xdut.tail) at=20n
let vdd_level = v(vdd)[0]
set level = "$&vdd_level"
let idd_tia_ua = -idd_pair / 2 * 1e6
let rd_drop_v = vddp_v - outp_v
let header_drop_mv = (v(vdd)[0] - vddp_v) * 1e3
let header_ohm = (v(vdd)[0] - vddp_v) / (idd_core / 2)
let header_share_pct = header_drop_mv / rd_drop_v / 10
echo "idd_tia_ua = $&idd_tia_ua"
echo "rd_drop_v = $&rd_drop_v"
echo "header_drop_mv = $&header_drop_mv"
echo "header_ohm = $&header_ohm"
echo "header_share_pct = $&header_share_pct"

* power down, with vbn held by the bias unit and then at 0 V
alter @vdown[dc] = $level
tran 0.1n 20n
meas tran idd_down avg i(vmeter) from=10n to=20n
let idd_pd_ua = idd_down * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
alter @iref[dc] = 0
tran 0.1n 20n
meas tran idd_down_vbn0 avg i(vmeter) from=10n to=20n
meas tran vbn_down find v(vbn) at=20n
let idd_pd_vbn0_ua = idd_down_vbn0 * 1e6
let vbn_down_mv = vbn_down * 1e3
echo "idd_pd_vbn0_ua = $&idd_pd_vbn0_ua"
echo "vbn_down_mv = $&vbn_down_mv"
alter @iref[dc] = 20u
alter @vdown[dc] = 0

* sweep the injection pair, dark
dc vctl -0.3 0.3 0.01
let sink_main = -i(vtp)
let sink_dummy = -i(vtn)
let sink_diff = sink_main - sink_dummy
let inj_tail_ua = (sink_main[30] + sink_dummy[30]) * 1e6
let inj_range_ua = min(abs(sink_diff[0]), abs(sink_diff[60])) * 1e6
let inj_gm_ms = (sink_diff[31] - sink_diff[29]) / 0.02 * 1e3
let inj_vds_v = v(inp)[60] - v(xdut.srcp)[60]
echo "inj_tail_ua = $&inj_tail_ua"
echo "inj_range_ua = $&inj_range_ua"
echo "inj_gm_ms = $&inj_gm_ms"
echo "inj_vds_v = $&inj_vds_v"

* find the control offset that nulls 25 uA
alter @iin[dc] = 25u
dc vctl -0.3 0.3 0.005
let out_diff = v(outp) - v(outn)
meas dc null_v when out_diff=0
let inj_null_mv = null_v * 1e3
echo "inj_null_mv = $&inj_null_mv"
alter @iin[dc] = 0

* measure transimpedance and bandwidth
alter @iin[acmag] = 1
ac dec 100 1meg 20g
let tz = abs(v(outp) - v(outn))
meas ac tz_10m find tz at=10meg
let tz_ohm = tz_10m
echo "tz_ohm = $&tz_ohm"
set tz_text = "$&tz_ohm"
let tz_3db = tz_10m / sqrt(2)
meas ac bw_hz when tz=tz_3db fall=1
let tia_bw_mhz = bw_hz / 1e6
echo "tia_bw_mhz = $&tia_bw_mhz"
alter @iin[acmag] = 0

* inject voltage into the main loop
alter @vtp[acmag] = 1
ac dec 100 1meg 20g
let tv = -v(fbp) / v(inp)
* Keep the plot's name, because the next run opens a new plot.
set tv_plot = $curplot
alter @vtp[acmag] = 0

* inject current into the main loop
alter @itp[acmag] = 1
ac dec 100 1meg 20g
let is = -i(vtp)
let ti = -is / (is + 1)
alter @itp[acmag] = 0

* combine into the main loop gain
let tloop = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
let tmag = abs(tloop)
let tphase = cph(tloop) * 180 / pi
meas ac unity_hz when tmag=1 fall=1 from=1meg
meas ac unity_phase find tphase at=$&unity_hz
let tia_pm_deg = 180 + unity_phase
let tia_fu_mhz = unity_hz / 1e6
let tia_loop_gain = tmag[0]
echo "tia_pm_deg = $&tia_pm_deg"
echo "tia_fu_mhz = $&tia_fu_mhz"
echo "tia_loop_gain = $&tia_loop_gain"

* inject voltage into the dummy loop
alter @vtn[acmag] = 1
ac dec 100 1meg 20g
let tv = -v(fbn) / v(inn)
set tv_plot = $curplot
alter @vtn[acmag] = 0

* inject current into the dummy loop
alter @itn[acmag] = 1
ac dec 100 1meg 20g
let is = -i(vtn)
let ti = -is / (is + 1)
alter @itn[acmag] = 0

* combine into the dummy loop gain
let tloop = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
let tmag = abs(tloop)
let tphase = cph(tloop) * 180 / pi
meas ac dummy_unity_hz when tmag=1 fall=1 from=1meg
meas ac dummy_unity_phase find tphase at=$&dummy_unity_hz
let dummy_pm_deg = 180 + dummy_unity_phase
echo "dummy_pm_deg = $&dummy_pm_deg"

* ripple the supplies; with equal capacitors the difference is the core's own
alter @vdd[acmag] = 1
alter @vddl[acmag] = 1
ac dec 20 1k 1g
let supply_diff = abs(v(outp) - v(outn))
meas ac supply_1m find supply_diff at=1meg
meas ac supply_worst max supply_diff from=1k to=100meg
meas ac supply_worst_1g max supply_diff from=1k to=1g
let supply_gain_db = db(supply_1m)
let supply_worst_db = db(supply_worst)
let supply_diff_1g_db = db(supply_worst_1g)
echo "supply_gain_db = $&supply_gain_db"
echo "supply_worst_db = $&supply_worst_db"
echo "supply_diff_1g_db = $&supply_diff_1g_db"
alter @vdd[acmag] = 0
alter @vddl[acmag] = 0

* move cref and read the difference current at 10 MHz, where the TIAs are flat
alter @vpd[acmag] = 1
ac lin 1 10meg 10meg
let response = imag(v(outp) - v(outn))
set base = "$&response"

* calibrate with 10 fF more on the main input
alter @ccal[capacitance] = 10f
ac lin 1 10meg 10meg
let response = imag(v(outp) - v(outn))
set calibrated = "$&response"
alter @ccal[capacitance] = 1e-18

* one unit, then all 31, on the main input
alter @vt5[dc] = $level
alter @vt0[dc] = $level
ac lin 1 10meg 10meg
let response = imag(v(outp) - v(outn))
set main_one = "$&response"
alter @vt1[dc] = $level
alter @vt2[dc] = $level
alter @vt3[dc] = $level
alter @vt4[dc] = $level
ac lin 1 10meg 10meg
let response = imag(v(outp) - v(outn))
set main_all = "$&response"

* all 31, then one unit, on the dummy's input
alter @vt5[dc] = 0
ac lin 1 10meg 10meg
let response = imag(v(outp) - v(outn))
set dummy_all = "$&response"
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = 0
ac lin 1 10meg 10meg
let response = imag(v(outp) - v(outn))
set dummy_one = "$&response"
alter @vt0[dc] = 0
alter @vpd[acmag] = 0

* scale by the calibration
let per_ff = ($calibrated - $base) / 10
let step_main = ($main_one - $base) / per_ff
let step_dummy = ($base - $dummy_one) / per_ff
let range_main = ($main_all - $base) / per_ff
let range_dummy = ($base - $dummy_all) / per_ff
let trim_step_ff = (step_main + step_dummy + abs(step_main - step_dummy)) / 2
let trim_range_ff = (range_main + range_dummy - abs(range_main - range_dummy)) / 2
echo "trim_step_main_ff = $&step_main"
echo "trim_step_dummy_ff = $&step_dummy"
echo "trim_range_main_ff = $&range_main"
echo "trim_range_dummy_ff = $&range_dummy"
echo "trim_step_ff = $&trim_step_ff"
echo "trim_range_ff = $&trim_range_ff"

* refer output noise to the input
alter @iin[acmag] = 1
* Drop the save list first, because .noise stores nothing under one.
delete all
noise v(outp, outn) iin dec 20 1k 500meg
let tia_noise_na = onoise_total / $tz_text * 1e9
echo "tia_noise_na = $&tia_noise_na"
.endc
.end
