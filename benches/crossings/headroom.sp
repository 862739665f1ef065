Front end headroom at one corner

.include cells/tia_pair.spice
.include cells/postamp.spice
.include cells/offset_loop.spice
.include cells/bias.spice
.include benches/fixture.spice

* front end as in cells/frontend.spice, vctl held by a source
* Holding vctl lets the deck sweep the injection pair and keep the loop's state
* on a '1' bit. At the null the OTA's output current is near zero, as in the loop.
Vdd VDD 0 {vdd}
Ipd pdbias IN dc 0
Xtia IN IN dummy dummy pdbias tiap tian vctl vref vbn VDD 0 0 0 0 0 0 0 0 tia_pair
Xpost tian tiap OUTP OUTN vbn VDD 0 postamp
Xoffset OUTP OUTN vctl vctl vref vbn VDD 0 0 offset_loop
Xbias vbn vref IBIAS VDD 0 0 bias
Vctl vctl vref dc 0

.control
set num_threads=1

* steer the injection pair dark, with the bias block's tail current and vref
op
let inj_tail_ua = (@m.xtia.xmip.msky130_fd_pr__nfet_01v8[id] + @m.xtia.xmin.msky130_fd_pr__nfet_01v8[id]) * 1e6
let vref_v = v(vref)
let postamp_tail_dark_v = @m.xpost.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xpost.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let injection_tail_v = @m.xtia.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xtia.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let tail_dark_ma = @m.xpost.xm3.msky130_fd_pr__nfet_01v8[id] * 1e3
print inj_tail_ua vref_v postamp_tail_dark_v injection_tail_v tail_dark_ma

* read the bias core's V_DS over V_DSAT
let core_lower_v = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let core_cascode_v = @m.xbias.xm2c.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm2c.msky130_fd_pr__nfet_01v8[vdsat]
let core_mirror_v = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let core_mirror_cascode_v = abs(@m.xbias.xm3c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm3c.msky130_fd_pr__pfet_01v8[vdsat])
let bias_core_v = min(min(core_lower_v, core_cascode_v), min(core_mirror_v, core_mirror_cascode_v))
print core_lower_v core_cascode_v core_mirror_v core_mirror_cascode_v bias_core_v

* Keep figures in variables, because each analysis opens a new plot.
set dark_tail = "$&postamp_tail_dark_v"

* steer fully to the main input
alter @vctl[dc] = 0.3
op
let steer_high = (@m.xtia.xmip.msky130_fd_pr__nfet_01v8[id] - @m.xtia.xmin.msky130_fd_pr__nfet_01v8[id]) * 1e6
let drain_main_high_v = @m.xtia.xmip.msky130_fd_pr__nfet_01v8[vds] - @m.xtia.xmip.msky130_fd_pr__nfet_01v8[vdsat]
let injection_tail_high_v = @m.xtia.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xtia.xmt.msky130_fd_pr__nfet_01v8[vdsat]
print steer_high drain_main_high_v injection_tail_high_v
set steer_high = "$&steer_high"
set drain_high = "$&drain_main_high_v"

* steer fully to the dummy input
alter @vctl[dc] = -0.3
op
let steer_low = (@m.xtia.xmin.msky130_fd_pr__nfet_01v8[id] - @m.xtia.xmip.msky130_fd_pr__nfet_01v8[id]) * 1e6
let drain_dummy_low_v = @m.xtia.xmin.msky130_fd_pr__nfet_01v8[vds] - @m.xtia.xmin.msky130_fd_pr__nfet_01v8[vdsat]
let injection_tail_low_v = @m.xtia.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xtia.xmt.msky130_fd_pr__nfet_01v8[vdsat]
print steer_low drain_dummy_low_v injection_tail_low_v

* take the smaller side of each
let inj_range_ua = min($steer_high, steer_low)
let injection_drain_v = min($drain_high, drain_dummy_low_v)
print inj_range_ua injection_drain_v

* find the control voltage that nulls the 50 uA pattern's average
alter @ipd[dc] = 25.2u
dc vctl -0.3 0.3 0.005
let out_diff = v(outp) - v(outn)
meas dc null_v when out_diff=0
set null = "$&null_v"

* hold the null and read the OTA at the average
alter @vctl[dc] = $null
op
let vctl_ref_mv = $null * 1e3
let postamp_tail_average_v = @m.xpost.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xpost.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let ota_tail_v = @m.xoffset.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xoffset.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let ota_pair_v = @m.xoffset.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xoffset.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let ota_source_v = abs(@m.xoffset.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xoffset.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let ota_sink_v = @m.xoffset.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xoffset.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let output_cm_v = (v(outp) + v(outn)) / 2
let tia_output_v = v(tiap)
print vctl_ref_mv output_cm_v tia_output_v postamp_tail_average_v ota_tail_v ota_pair_v ota_source_v ota_sink_v
set average_tail = "$&postamp_tail_average_v"

* read the post-amplifier tail on the '1' bit
alter @ipd[dc] = 50.4u
op
let postamp_tail_one_v = @m.xpost.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xpost.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let postamp_tail_v = min(min($dark_tail, $average_tail), postamp_tail_one_v)
let tail_vds_v = @m.xpost.xm3.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat_v = @m.xpost.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_ma = @m.xpost.xm3.msky130_fd_pr__nfet_01v8[id] * 1e3
let main_output_v = v(tiap)
let dummy_output_v = v(tian)
let dummy_side_vgs_v = @m.xpost.xm2.msky130_fd_pr__nfet_01v8_lvt[vgs]
print postamp_tail_one_v postamp_tail_v tail_vds_v tail_vdsat_v tail_ma main_output_v dummy_output_v dummy_side_vgs_v
.endc
.end
