Post-amplifier at one corner

.include cells/postamp.spice

* supply and bias unit
Vdd VDD 0 {vdd}
Iref VDD vbn 20u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input at the TIA's output level
Vcm cm 0 0.88
Vinp inp cm dc 0 ac 0.5
Einn inn cm inp cm -1

* device under test, loaded by the next stage
Xdut inp inn outp outn vbn VDD 0 postamp
Vdd2 VDD2 0 {vdd}
Xload outp outn lp ln vbn VDD2 0 postamp

.control
set num_threads=1

* operating point
op
let vcm_out = (v(outp) + v(outn)) / 2
let vtail = v(xdut.tail)
let itail = -i(vdd)
print vcm_out vtail itail

* Keep the output offset for later: with both inputs at cm, what is left
* between the outputs comes from the two halves differing.
let vout_offset_mv = (v(outp) - v(outn)) * 1e3
set vout_offset = "$&vout_offset_mv"

* differential gain and bandwidth
ac dec 50 1meg 20g
let gain = abs(v(outp) - v(outn))
meas ac gain_low find gain at=1meg
let corner_level = gain_low / sqrt(2)
meas ac f_corner when gain=corner_level fall=1
let gain_dc = gain_low
let bw_ghz = f_corner / 1e9
print gain_dc bw_ghz

* offset referred to the input
let vout_offset_mv = $vout_offset
let input_offset_mv = abs(vout_offset_mv) / gain_dc
print vout_offset_mv input_offset_mv
.endc
.end
