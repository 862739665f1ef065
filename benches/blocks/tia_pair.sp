TIA pair at one corner

.include cells/tia_pair.spice
.include cells/postamp.spice

* supply and bias unit
Vdd VDD 0 {vdd} ac 0
Iref VDD vbn 20u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference and control, balanced
Vref vref 0 {1.15 + 0}
Vctl vctl vref dc 0

* photodiode on the main input
Vpd pdbias 0 {vdd - 0.3}
Cpd inp pdbias 0.3p
Iin 0 inp dc 0 ac 0
Iinn 0 inn dc 0 ac 0

* loop breaks with idle probes
Vtp inp fbp dc 0 ac 0
Itp 0 inp dc 0 ac 0
Vtn inn fbn dc 0 ac 0
Itn 0 inn dc 0 ac 0

Xdut inp fbp inn fbn pdbias outp outn vctl vref vbn VDD 0 0 0 0 0 0 0 tia_pair

* next stage, main output on its inn
Vddl VDDL 0 {vdd} ac 0
Xload outn outp loadp loadn vbn VDDL 0 postamp

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(fbp) v(fbn) v(xdut.srcp) v(xdut.tail) i(vdd) i(vtp) i(vtn)

* measure idle current and levels
tran 0.1n 20n
meas tran idd_pair avg i(vdd) from=10n to=20n
meas tran outp_v find v(outp) at=20n
meas tran outn_v find v(outn) at=20n
meas tran inp_v find v(inp) at=20n
meas tran tail_v find v(xdut.tail) at=20n
let idd_tia_ua = -idd_pair / 2 * 1e6
let rd_drop_v = v(vdd)[0] - outp_v
echo "idd_tia_ua = $&idd_tia_ua"
echo "rd_drop_v = $&rd_drop_v"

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

* measure the dummy's transimpedance the same way
alter @iinn[acmag] = 1
ac dec 100 1meg 20g
let tz_dummy = abs(v(outp) - v(outn))
meas ac tz_dummy_10m find tz_dummy at=10meg
let tz_match_pct = 100 * abs($tz_text - tz_dummy_10m) / $tz_text
echo "tz_match_pct = $&tz_match_pct"
alter @iinn[acmag] = 0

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

* ripple the supplies
alter @vdd[acmag] = 1
alter @vddl[acmag] = 1
ac dec 20 1k 100meg
let supply_diff = abs(v(outp) - v(outn))
meas ac supply_1m find supply_diff at=1meg
meas ac supply_worst max supply_diff from=1k to=100meg
let supply_gain_db = db(supply_1m)
let supply_worst_db = db(supply_worst)
echo "supply_gain_db = $&supply_gain_db"
echo "supply_worst_db = $&supply_worst_db"
alter @vdd[acmag] = 0
alter @vddl[acmag] = 0

* refer output noise to the input
alter @iin[acmag] = 1
* Drop the save list first, because .noise stores nothing under one.
delete all
noise v(outp, outn) iin dec 20 1k 500meg
let tia_noise_na = onoise_total / $tz_text * 1e9
echo "tia_noise_na = $&tia_noise_na"
.endc
.end
