# gustia front end datasheet

gustia is the analog front end of a 622 Mb/s optical receiver on SKY130. It turns the current of an external
0.3 pF photodiode into a differential voltage of about 77 dBOhm at typical (75 dBOhm at the fast corners),
from one 1.8 V supply, beside a noisy serializer. A dummy TIA, a copy of the main TIA with a 0.3 pF MIM in
place of the photodiode, sees the supply as the main TIA does, and the post-amplifier takes the difference of
the two, so supply ripple arrives as common mode. An offset loop nulls the average photocurrent and every
offset of the chain, and a beta-multiplier bias with start-up feeds the blocks and a 20 uA sink for the next
stage.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | input | photodiode anode; photocurrent flows into IN |
| PDREF | input | return of the dummy's 0.3 pF MIM and of the trim banks; tie it on the board to the photodiode's cathode, beside the photodiode, with no series part, and never to VDD or VSS |
| TRIM[5:0] | input | static trim code, 1.8 V logic (see Trim). TRIM5 high puts the units on the photodiode's side (IN), low on the dummy's; TRIM4 to TRIM0 switch in 16, 8, 4, 2 and 1 units; 0 switches nothing in |
| OUTP, OUTN | output | differential output, rising with light; drives one post-amplifier-sized stage |
| IBIAS | output | current sink for the next stage, 20 uA at typical |
| PD | input | power-down, static, 1.8 V logic: high stops every current of the front end (see Power-down); the front end has no pull on it, so drive it from power-up |
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |

## Operating conditions

| Condition | Range | Note |
|---|---|---|
| Supply VDD | 1.71 to 1.89 V | |
| Temperature | -40 to 85 C | |
| Photodiode | 0.255 to 0.345 pF, cathode on a clean bias | the trim takes up its difference from the dummy's MIM |
| PDREF, the photodiode's bias | 1.2 V to VDD - 0.3 V | the trim bench runs at both ends; above this range an off trim switch's gate is less than 0.3 V above its source, which no bench covers |
| Data | PRBS7 at 622.08 Mb/s, 10 to 50 uA peak to peak | edges of 150 ps in the benches |
| Average photocurrent | up to 39 uA | the offset bench at 39 uA leaves at most 0.9 mV of output offset at the five corners (output_offset_max_average, slow_cold); the injection pair steers 39 to 58 uA at +-0.3 V of vctl - vref over the locked and crossing corners (doc/crossings.rst). At slow_cold and ff_high_rc_cold, 39 uA takes the whole of the injection pair's range, so with mismatch some dies leave more than 5 mV of output offset there |
| PD | low to run, high to power down | static; hold it low from power-up |
| Output load | one post-amplifier input pair (nfet_01v8_lvt, W = 100 um) and its wiring | |
| IBIAS load | a diode-connected pfet_01v8 to VDD | 14.7 to 26.6 uA over the corners |

The locked corners are tt (1.8 V, 27 C), slow_cold and slow_hot (ss transistors, high resistors and
capacitors, 1.71 V, -40 and 85 C), fast_cold and fast_hot (ff, low resistors and capacitors, 1.89 V, -40 and
85 C). Mismatch rows use 30 fixed seeds at tt.

## Results

The tables are copied by `make readme` from the last sign-off run (`signoff run` in `.ci/run` on a clean
clone), whose commit they name. The Source column says which netlists made each figure: the four blocks as
extracted from their drawn layouts (capacitance only), with the estimated loads of the straps between them,
or the real-number model fitted from those netlists at the same corner.

<!-- results: begin -->
Written by `python3 scripts/readme_table.py` from the spec/table.md of `signoff run signoff/gustia.toml, in .ci/run on a clean clone of 3fb2bfa`.

| Row | Source | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| differential transimpedance at 10 MHz | tia_pair, postamp, offset_loop, bias extracted | at least 66 | 74.749 | dBOhm | fast_hot | 74.749 | 78.631 | met |
| -3 dB bandwidth of the differential transimpedance | tia_pair, postamp, offset_loop, bias extracted | at least 350 | 556.73 | MHz | slow_hot | 556.73 | 797.46 | met |
| TIA loop phase margin, main and dummy | tia_pair, postamp, offset_loop, bias extracted | at least 50 | 82.165 | deg | slow_cold | 82.165 | 91.73 | met |
| offset-cancellation loop phase margin | tia_pair, postamp, offset_loop, bias extracted | at least 60 | 75.632 | deg | slow_cold | 75.632 | 78.61 | met |
| supply to differential output, worst from 1 kHz to 100 MHz | tia_pair, postamp, offset_loop, bias extracted | at most -20 | -33.882 | dB | slow_hot | -47.821 | -33.882 | met |
| supply to differential output, every mismatch sample | tia_pair, postamp, offset_loop, bias extracted | at most -20 | -43.571 | dB | tt sample 25 | -50.355 | -43.571 | met |
| supply to differential output, stretch | tia_pair, postamp, offset_loop, bias extracted | at most -30 | -33.882 | dB | slow_hot | -47.821 | -33.882 | met (stretch) |
| untrimmed differential output offset from the operating point | tia_pair, postamp, offset_loop, bias extracted | at most 5 | 3.1154 | mV | tt sample 3 | 0.014662 | 3.1154 | met |
| input-referred noise current, output noise to 500 MHz over midband transimpedance | tia_pair, postamp, offset_loop, bias extracted | at most 200 | 123.4 | nA | tt | 123.4 | 123.4 | met |
| input-referred noise current, stretch | tia_pair, postamp, offset_loop, bias extracted | at most 150 | 123.4 | nA | tt | 123.4 | 123.4 | met (stretch) |
| supply power from a transient | tia_pair, postamp, offset_loop, bias extracted | at most 9 | 5.9774 | mW | tt | 5.9774 | 5.9774 | met |
| eye opening about 0 V, share of Ipp x 1995 Ohm, worst of 10 and 50 uA patterns | tia_pair, postamp, offset_loop, bias extracted | at least 70 | 338.57 | % | tt | 338.57 | 355.27 | met |
| eye opening about 0 V, share of Ipp x 1995 Ohm, worst of 10 and 50 uA patterns | tia_pair, postamp, offset_loop, bias extracted | at least 70 | 264.34 | % | fast_cold | 264.34 | 425.32 | met |
| bias reference current after fast and slow supply ramps | tia_pair, postamp, offset_loop, bias extracted | at least 10, at most 40 | 14.757 | uA | slow_cold | 14.757 | 26.475 | met |
| model bandwidth against the transistors at the same corner | model | at most 10 | 1.0866 | % | slow_hot | 0.11125 | 1.0866 | met |
| long PRBS7 eye from the model, recorded | model | no limit | 311.82 | % | tt | 235.62 | 396.45 | measured (stretch) |
| offset-loop settling after power-up with data, from the model, recorded | model | no limit | 20.619 | us | tt | 12.658 | 31.235 | measured (stretch) |
| OUTP - OUTN against the chip's ground moving against the board, 1 kHz to 100 MHz, dark and at 25 uA average | tia_pair, postamp, offset_loop, bias extracted | at most -20 | -13.459 | dB | slow_hot | -53.42 | -13.459 | missed |
| -3 dB bandwidth with the core extracted, before the integrator's pad on IN | tia_pair, postamp, offset_loop, bias extracted | at least 420 | 556.73 | MHz | slow_hot | 556.73 | 797.46 | met |
| -3 dB bandwidth with all 31 trim units on the main (31) or the dummy (-31) input | tia_pair, postamp, offset_loop, bias extracted | at least 420 | 479.01 | MHz | slow_hot code=31 | 479.01 | 798.04 | met |
| input-referred noise current with all 31 trim units on either input (the plan's budget) | tia_pair, postamp, offset_loop, bias extracted | at most 130 | 124.39 | nA | tt code=31 | 124.37 | 124.39 | met |
| trimmed: OUTP - OUTN against the chip's ground moving, 1 kHz to 100 MHz | tia_pair, postamp, offset_loop, bias extracted | at most -30 | -40.821 | dB | slow_hot cpd=255f | -58.099 | -40.821 | met |
| trimmed: OUTP - OUTN against the chip's ground moving, 100 MHz to 1 GHz | tia_pair, postamp, offset_loop, bias extracted | at most -20 | -16.872 | dB | slow_cold cpd=255f | -31.487 | -16.872 | missed |
| trimmed: supply to OUTP - OUTN, 1 kHz to 100 MHz | tia_pair, postamp, offset_loop, bias extracted | at most -40 | -43.224 | dB | slow_cold cpd=255f | -48.914 | -43.224 | met |
| trimmed: supply to OUTP - OUTN, 100 MHz to 1 GHz | tia_pair, postamp, offset_loop, bias extracted | at most -30 | -33.139 | dB | slow_cold cpd=255f | -45.299 | -33.139 | met |
| trimmed: supply to OUTP - OUTN, 1 kHz to 100 MHz, every mismatch sample, each trimmed afresh | tia_pair, postamp, offset_loop, bias extracted | at most -40 | -43.363 | dB | tt cpd=255f sample 25 | -51.221 | -43.363 | met |
| steps between the code found and the nearer end of the range | tia_pair, postamp, offset_loop, bias extracted | at least 1 | 5 | steps | fast_cold cpd=345f | 5 | 31 | met |
| supply current with PD high, from a transient | tia_pair, postamp, offset_loop, bias extracted | at most 1000 | 1.1261 | nA | tt | 1.1261 | 1.1261 | met |
| supply current with PD high, from a transient, every corner | tia_pair, postamp, offset_loop, bias extracted | at most 10000 | 4.8596 | nA | fast_hot | 0.77673 | 4.8596 | met |
| time after PD falls until IBIAS stays within 10 % of its settled value | tia_pair, postamp, offset_loop, bias extracted | at most 10 | 5.065 | us | slow_cold | 3.0832 | 5.065 | met |
| phase margin of the OTA's follower loop, broken at gatep by double injection | tia_pair, postamp, offset_loop, bias extracted | at least 50 | 55.348 | deg | fast_cold | 55.348 | 64.291 | met |
| phase margin of the bias core's loop, broken at pgate by double injection | tia_pair, postamp, offset_loop, bias extracted | at least 50 | 104.06 | deg | fast_cold | 104.06 | 107.91 | met |
| differential output offset from the operating point at 39 uA average, every corner | tia_pair, postamp, offset_loop, bias extracted | at most 5 | 0.85865 | mV | slow_cold | 0.24065 | 0.85865 | met |
| offset-loop unity-gain frequency of the model, fitted from the blocks at the corner | model | at least 5, at most 100 | 30.648 | kHz | slow_hot | 30.648 | 66.221 | met |
| offset-loop settling with data after PD falls, from the model started at the powered-down Cint voltage, recorded | model | no limit | 20.619 | us | tt | 12.658 | 31.235 | measured (stretch) |
<!-- results: end -->

The drawn core's own sign-off (`signoff/tia_pair.toml`), on its block bench with an ideal 20 uA bias:

<!-- results tia_pair: begin -->
Written by `python3 scripts/readme_table.py` from the spec/table.md of `signoff run signoff/tia_pair.toml, in .ci/run on a clean clone of 3fb2bfa`.

| Row | Source | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| main minus dummy output against VDD, equal MIMs on both inputs, 1 kHz to 1 GHz, extracted core | tia_pair extracted | at most -50 | -54.34 | dB | slow_cold | -58.288 | -54.34 | met |
| capacitance added by all 31 units on the smaller side, extracted core | tia_pair extracted | at least 90 | 95.396 | fF | fast_hot | 95.396 | 159.7 | met |
| capacitance added by one unit on either input, extracted core | tia_pair extracted | at most 6 | 5.6433 | fF | slow_cold | 3.4179 | 5.6433 | met |
| main TIA loop phase margin, extracted core | tia_pair extracted | at least 50 | 80.731 | deg | slow_cold | 80.731 | 91.236 | met |
| dummy TIA loop phase margin, extracted core | tia_pair extracted | at least 50 | 80.723 | deg | slow_cold | 80.723 | 91.23 | met |
| distance between the centroids of the main and dummy M1 fingers | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
| distance between the centroids of the main and dummy RD stripes | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
| distance between the centroids of the main and dummy RF stripes | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
| distance between the centroids of the vctl and vref fingers | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
| largest distance over the five bits between a main bit's centroid and its dummy twin's mirror image | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
<!-- results tia_pair: end -->

The post-amplifier's own sign-off (`signoff/postamp.toml`), extracted with wire resistance as well, so that
its offset row reads the drawn source and tail wiring:

<!-- results postamp: begin -->
Written by `python3 scripts/readme_table.py` from the spec/table.md of `signoff run signoff/postamp.toml, in .ci/run on a clean clone of 3fb2bfa`.

| Row | Source | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| differential gain at 1 MHz, loaded by the next stage, extracted block | postamp extracted | at least 1.5 | 2.5006 | V/V | fast_hot | 2.5006 | 4.0574 | met |
| differential -3 dB bandwidth, loaded by the next stage, extracted block | postamp extracted | at least 1 | 1.0612 | GHz | slow_cold | 1.0612 | 1.5919 | met |
| input-referred offset of one half against its mirror image, both inputs at one level, extracted block | postamp extracted | at most 0.2 | 0.091773 | mV | fast_hot | 0.083708 | 0.091773 | met |
<!-- results postamp: end -->

The offset loop's own sign-off (`signoff/offset_loop.toml`), on its block bench with a stand-in front end
of gain 0.75 and a fixed 20 uA reference:

<!-- results offset_loop: begin -->
Written by `python3 scripts/readme_table.py` from the spec/table.md of `signoff run signoff/offset_loop.toml, in .ci/run on a clean clone of 3fb2bfa`.

| Row | Source | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| OTA differential transconductance, output held at vref, extracted block | offset_loop extracted | at least 2, at most 4 | 2.524 | uS | tt | 2.524 | 2.524 | met |
| OTA DC gain, gm over output conductance, extracted block | offset_loop extracted | at least 55 | 65.314 | dB | tt | 65.314 | 65.314 | met |
| OTA DC gain, gm over output conductance, extracted block | offset_loop extracted | at least 50 | 64.899 | dB | slow_cold | 64.899 | 65.611 | met |
| offset-loop DC gain with the stand-in front end, extracted block | offset_loop extracted | at least 52 | 62.819 | dB | tt | 62.819 | 62.819 | met |
| offset-loop DC gain with the stand-in front end, extracted block | offset_loop extracted | at least 46 | 62.405 | dB | slow_cold | 62.405 | 63.116 | met |
| offset-loop unity-gain frequency with the stand-in front end, extracted block | offset_loop extracted | at least 20, at most 50 | 23.292 | kHz | tt | 23.292 | 23.292 | met |
| offset-loop unity-gain frequency with the stand-in front end, extracted block | offset_loop extracted | at least 5, at most 100 | 22.654 | kHz | fast_hot | 22.654 | 26.056 | met |
| offset-loop phase margin by double injection with the stand-in front end, extracted block | offset_loop extracted | at least 75 | 82.782 | deg | tt | 82.782 | 82.782 | met |
| offset-loop phase margin by double injection with the stand-in front end, extracted block | offset_loop extracted | at least 60 | 81.877 | deg | slow_cold | 81.877 | 83.366 | met |
| senp - senn with the loop closed, magnitude, extracted block | offset_loop extracted | at most 5 | 0.23275 | mV | fast_hot | 0.18784 | 0.23275 | met |
| OTA output above VSS with 0.2 V of differential input, open loop, extracted block | offset_loop extracted | at most 200 | 1.8862 | mV | fast_hot | 0.13457 | 1.8862 | met |
| OTA output below VDD with 0.2 V of differential input, open loop, extracted block | offset_loop extracted | at most 200 | 1.271 | mV | fast_hot | 0.094295 | 1.271 | met |
| peak-to-peak of loadp over 3 us of an idle transient, extracted block | offset_loop extracted | at most 1 | 2.8075e-08 | mV | tt | 1.6576e-08 | 2.8075e-08 | met |
| OTA supply current from VDD, mean over an idle transient, extracted block | offset_loop extracted | at most 2 | 0.80082 | uA | tt | 0.80082 | 0.80082 | met |
| supply current from VDD with PD high, 30 to 40 us after PD rises, extracted block | offset_loop extracted | at most 1000 | 0.94458 | nA | tt | 0.94458 | 0.94458 | met |
| supply current from VDD with PD high, 30 to 40 us after PD rises, extracted block | offset_loop extracted | at most 10000 | 0.94458 | nA | tt | 0.83131 | 0.94458 | met |
<!-- results offset_loop: end -->

The bias block's own sign-off (`signoff/bias.toml`):

<!-- results bias: begin -->
Written by `python3 scripts/readme_table.py` from the spec/table.md of `signoff run signoff/bias.toml, in .ci/run on a clean clone of 3fb2bfa`.

| Row | Source | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| IBIAS sunk into a diode-connected pfet, 0.1 ms after a 1 ms supply ramp | bias extracted | at least 14, at most 28 | 14.779 | uA | slow_cold | 14.779 | 26.782 | met |
| IBIAS from 15 to 19.5 us after a 1 us supply ramp | bias extracted | at least 14, at most 28 | 14.786 | uA | slow_cold | 14.786 | 26.786 | met |
| worst vref over VDD from 1 kHz to 100 MHz, 10 pF standing in for Cint | bias extracted | at most -40 | -65.059 | dB | tt | -65.059 | -65.059 | met |
| worst vref over VDD from 1 kHz to 100 MHz, every corner | bias extracted | at most -35 | -64.293 | dB | fast_hot | -66.111 | -64.293 | met |
| worst vbn over VDD from 1 kHz to 100 MHz, loaded by 60 unit fingers | bias extracted | at most -40 | -48.149 | dB | tt | -48.149 | -48.149 | met |
| worst vbn over VDD from 1 kHz to 100 MHz, every corner | bias extracted | at most -35 | -47.439 | dB | fast_hot | -48.931 | -47.439 | met |
| supply current with PD high, 30 to 40 us after PD rises, IBIAS load included | bias extracted | at most 1000 | 0.14312 | nA | tt | 0.14312 | 0.14312 | met |
| supply current with PD high, 30 to 40 us after PD rises, every corner | bias extracted | at most 10000 | 0.31979 | nA | fast_hot | 0.11754 | 0.31979 | met |
| vref with PD high, magnitude | bias extracted | at most 10 | 0.0004989 | mV | fast_hot | 5.1075e-05 | 0.0004989 | met |
| vbn with PD high, magnitude | bias extracted | at most 10 | 0.00041392 | mV | fast_hot | 0.000297 | 0.00041392 | met |
| time after PD falls until IBIAS stays within 10 % of its value before PD rose | bias extracted | at most 10 | 5.0657 | us | slow_cold | 3.0498 | 5.0657 | met |
<!-- results bias: end -->

### From schematic to extracted

Each row's worst figure with postamp, offset_loop and bias as schematics with estimated wire loads
(tia_pair already extracted), against the same row with all four blocks extracted and the strap loads of
the floorplan. The margin change is the change of the distance between the worst figure and its limit.
The offset and the mismatch rows move most, because the extracted blocks list every finger as its own
device, each with its own mismatch draw, so the 30 seeds draw different offsets. In the run on 02560fe the
trimmed supply gain lost most of its margin at 25 uA near 360 kHz, through ripple coupled onto vbn in the
drawn bias, and the bandwidth fell 3 % with the post-amplifier's drawn input and output capacitance and the
straps (doc/design_notes.rst).

Since that run the front end simulates Magic's netlists with the fingers of each transistor merged into one
device (so each transistor again has one mismatch draw), the post-amplifier's pair is W = 100 um with 7 um
loads, and the bias has its mirror gates shielded by VDD and XC5 on vbn. Against the same schematic run, the
rows whose margin had fallen by more than 10 % read as follows in the run on 3fb2bfa (.ci/run on a clean
clone; figures typed from the two runs' tables):

| Row | Limit | Unit | Schematic (a05a2e9) | Extracted (02560fe) | Extracted (3fb2bfa) | Margin change |
|---|---|---|---|---|---|---|
| trimmed_supply_gain | at most -40 | dB | -43.52 (slow_cold cpd=255f) | -41.31 | -43.22 (slow_cold cpd=255f) | -8 % |
| trimmed_supply_gain_mismatch | at most -40 | dB | -44.14 (tt cpd=255f sample 30) | -41.71 | -43.36 (tt cpd=255f sample 25) | -19 % |
| bandwidth_budget_trimmed | at least 420 | MHz | 485.2 (slow_hot code=31) | 474.1 | 479.0 (slow_hot code=31) | -9 % |
| trimmed_supply_gain_1g | at most -30 | dB | -33.05 (slow_cold cpd=255f) | -32.63 | -33.14 (slow_cold cpd=255f) | +3 % |
| bandwidth_budget | at least 420 | MHz | 567.1 (slow_hot) | 550.7 | 556.7 (slow_hot) | -7 % |

Every other row of the run on 3fb2bfa stays within 10 % of the schematic's margin or gains, except those
with no limit. The schematic column is that of a05a2e9, whose post-amplifier had the 96 um pair and 7.5 um
loads.

<!-- extraction change: begin -->
Written by `python3 -m gustia.extraction_change` from the spec/table.md of `signoff run signoff/gustia.toml`, in .ci/run on clean clones of a05a2e9 (postamp, offset_loop and bias as schematics) and 02560fe (all four extracted).

| Row | Limit | Unit | Schematic (a05a2e9) | Extracted (02560fe) | Margin change |
|---|---|---|---|---|---|
| differential transimpedance at 10 MHz | at least 66 | dBOhm | 75.18 (fast_hot) | 75.25 (fast_hot) | +1 % |
| -3 dB bandwidth of the differential transimpedance | at least 350 | MHz | 567.1 (slow_hot) | 550.7 (slow_hot) | -8 % |
| TIA loop phase margin, main and dummy | at least 50 | deg | 83.17 (slow_cold) | 82.42 (slow_cold) | -2 % |
| offset-cancellation loop phase margin | at least 60 | deg | 75.53 (slow_cold) | 75.37 (slow_cold) | -1 % |
| supply to differential output, worst from 1 kHz to 100 MHz | at most -20 | dB | -33.48 (slow_hot) | -33.6 (slow_hot) | +1 % |
| supply to differential output, every mismatch sample | at most -20 | dB | -44.45 (tt sample 30) | -41.9 (tt sample 2) | -10 % |
| supply to differential output, stretch | at most -30 | dB | -33.48 (slow_hot) | -33.6 (slow_hot) | +3 % |
| untrimmed differential output offset from the operating point | at most 5 | mV | 3.587 (tt sample 27) | 2.819 (tt sample 15) | +54 % |
| input-referred noise current, output noise to 500 MHz over midband transimpedance | at most 200 | nA | 123.4 (tt) | 123 (tt) | +0 % |
| input-referred noise current, stretch | at most 150 | nA | 123.4 (tt) | 123 (tt) | +1 % |
| supply power from a transient | at most 9 | mW | 5.975 (tt) | 5.975 (tt) | +0 % |
| eye opening about 0 V, share of Ipp x 1995 Ohm, worst of 10 and 50 uA patterns | at least 70 | % | 355.4 (tt) | 353.5 (tt) | -1 % |
| eye opening about 0 V, share of Ipp x 1995 Ohm, worst of 10 and 50 uA patterns | at least 70 | % | 276.2 (fast_cold) | 279.5 (fast_cold) | +2 % |
| bias reference current after fast and slow supply ramps | at least 10, at most 40 | uA | 14.76 (slow_cold) | 14.66 (slow_cold) | -2 % |
| model bandwidth against the transistors at the same corner | at most 10 | % | 2.545 (slow_hot) | 1.057 (slow_hot) | +20 % |
| long PRBS7 eye from the model, recorded | no limit | % | 326.5 (tt) | 325.3 (tt) | no limit |
| offset-loop settling after power-up with data, from the model, recorded | no limit | us | 19.8 (tt) | 19.8 (tt) | no limit |
| OUTP - OUTN against the chip's ground moving against the board, 1 kHz to 100 MHz, dark and at 25 uA average | at most -20 | dB | -13.01 (slow_hot) | -13.18 (slow_hot) | was missed |
| -3 dB bandwidth with the core extracted, before the integrator's pad on IN | at least 420 | MHz | 567.1 (slow_hot) | 550.7 (slow_hot) | -11 % |
| -3 dB bandwidth with all 31 trim units on the main (31) or the dummy (-31) input | at least 420 | MHz | 485.2 (slow_hot code=31) | 474.1 (slow_hot code=31) | -17 % |
| input-referred noise current with all 31 trim units on either input (the plan's budget) | at most 130 | nA | 124.3 (tt code=31) | 124 (tt code=31) | +6 % |
| trimmed: OUTP - OUTN against the chip's ground moving, 1 kHz to 100 MHz | at most -30 | dB | -39.74 (slow_hot cpd=255f) | -39.65 (slow_hot cpd=255f) | -1 % |
| trimmed: OUTP - OUTN against the chip's ground moving, 100 MHz to 1 GHz | at most -20 | dB | -16.86 (slow_cold cpd=255f) | -16.29 (slow_cold cpd=255f) | was missed |
| trimmed: supply to OUTP - OUTN, 1 kHz to 100 MHz | at most -40 | dB | -43.52 (slow_cold cpd=255f) | -41.31 (slow_cold cpd=255f) | -63 % |
| trimmed: supply to OUTP - OUTN, 100 MHz to 1 GHz | at most -30 | dB | -33.05 (slow_cold cpd=255f) | -32.63 (slow_cold cpd=255f) | -14 % |
| trimmed: supply to OUTP - OUTN, 1 kHz to 100 MHz, every mismatch sample, each trimmed afresh | at most -40 | dB | -44.14 (tt cpd=255f sample 30) | -41.71 (tt cpd=255f sample 2) | -59 % |
| steps between the code found and the nearer end of the range | at least 1 | steps | 5 (fast_cold cpd=345f) | 5 (fast_cold cpd=345f) | +0 % |
| supply current with PD high, from a transient | at most 1000 | nA | 1.083 (tt) | 1.349 (tt) | -0 % |
| supply current with PD high, from a transient, every corner | at most 10000 | nA | 4.673 (fast_hot) | 5.183 (fast_hot) | -0 % |
| time after PD falls until IBIAS stays within 10 % of its settled value | at most 10 | us | 4.888 (slow_cold) | 5.069 (slow_cold) | -4 % |
| phase margin of the OTA's follower loop, broken at gatep by double injection | at least 50 | deg | 54.45 (fast_cold) | 55.21 (fast_cold) | +17 % |
| phase margin of the bias core's loop, broken at pgate by double injection | at least 50 | deg | 103.1 (fast_cold) | 103.8 (fast_cold) | +1 % |
| differential output offset from the operating point at 39 uA average, every corner | at most 5 | mV | 0.8948 (slow_cold) | 0.9107 (slow_cold) | -0 % |
| offset-loop unity-gain frequency of the model, fitted from the blocks at the corner | at least 5, at most 100 | kHz | 32.32 (slow_hot) | 31.53 (slow_hot) | -3 % |
| offset-loop settling with data after PD falls, from the model started at the powered-down Cint voltage, recorded | no limit | us | 19.8 (tt) | 19.8 (tt) | no limit |
<!-- extraction change: end -->

### Unmet and stretch figures

The figures below are from the sign-off run that the tables name.

- **Ground gain at code 0 (the project's own row, out of reach).** With the chip's ground and VDD moving
  together against the board and nothing trimmed, OUTP - OUTN follows the bounce at -13.5 dB at slow_hot
  against -20 dB, because the dummy's MIM moves 13 % with the kit's capacitor corner while the photodiode
  does not. No fixed MIM can track it, so the row stands as out of reach with three recorded attempts
  (doc/attempts), and the trimmed rows hold the figure with the code that a bring-up finds.
- **Trimmed ground gain from 100 MHz to 1 GHz (missed).** -16.9 dB at slow_cold with 0.255 pF, -19.3 dB
  there with 0.3 pF, -17.6 dB at fast_cold and -18.5 dB at fast_hot with 0.345 pF, against -20 dB; met at
  tt (-20.4 dB) and slow_hot. The residue grows with the number of units switched in. With postamp,
  offset_loop and bias as schematics the worst was -16.9 dB, and tt met the row. Three attempts are
  recorded in doc/attempts and doc/design_notes.rst.
- **Supply gain, stretch row (-30 dB).** Met at code 0: -33.6 dB at slow_hot, where the same MIM difference
  sets it. Trimmed, and measured dark and at 25.2 uA, the supply gain is -43.2 dB at worst to 100 MHz
  (at 25.2 uA, near 400 kHz, where VDD ripple coupled onto vbn reaches the injection pair's tail) and
  -33.1 dB to 1 GHz. At 39 uA of average photocurrent the trimmed supply gain to 100 MHz misses -40 dB at
  slow_cold, where the injection pair runs out of range.
- **Noise, stretch row (150 nA).** Met: 123 nA at tt, and 124 nA with all 31 units on either input.
- **Margins against the schematic.** Every row that was met is met with the four blocks extracted, and
  every margin is within the plan's 10 % of the schematic's but one, the trimmed supply gain over mismatch
  (-19 %, see From schematic to extracted, and signoff/pending).
- **Long eye and settling (recorded rows).** From the model: see the results table and the curves, and
  Power-down for the settling after PD falls.

## Curves

Every curve is written by a script in `doc/plots/` from the runs of `make plots` (one `signoff sim` per bench,
into `build/plots`), which names its run in the picture's footnote. The pictures and the figures quoted below
are from `make plots` run on adb4d4c, all four blocks extracted except in the noise bench.

### Transimpedance

![Transimpedance against frequency at the five corners](transimpedance.png)

At tt the transimpedance is flat within 0.1 dB from 1 to 100 MHz. It rises 1.5 to 1.8 dB between 115 and 230 kHz,
where the offset loop hands over, and falls below about 35 kHz (typical), where the loop cancels the average
photocurrent. The slow corners have the most transimpedance (high resistors) and the least bandwidth.

### Eyes

![PRBS7 eye at 10 and 50 uA, transistors at tt](eye_transistors.png)

![Long PRBS7 eye of the model with input noise, tt](eye_model.png)

The transistor eye is two pattern periods after a settled start (prbs bench). The model's eye is 109
periods with the input-referred noise of the noise bench added as seeded white samples. The 50 uA eye is
compressed by the post-amplifier's limiting, about 0.5 V differential.

### Supply and ground rejection

![Supply gain and ground gain against frequency at the five corners](rejection.png)

Supply gain is OUTP - OUTN against VDD alone, and ground gain against the chip's ground and VDD moving
together while the photodiode's bias and the next stage stay on the board.

### Trimmed rejection

![Ground and supply gain to 1 GHz, untrimmed and trimmed, with a 0.255 pF photodiode at tt and slow_hot](trim.png)

With a photodiode of 0.255 pF, 15 % under the dummy's MIM, the untrimmed front end follows ground bounce at
about 0 dB near 1 GHz. The code that a bring-up finds at 1.8 V and 27 C, held at the corner's supply and
temperature, takes the worst ground gain from -2.2 to -25.6 dB at tt and from +3.2 to -23.0 dB at slow_hot,
and the worst supply gain from -23.7 to -39.3 dB and from -17.2 to -37.0 dB. The curves are dark with PDREF
at 1.2 V.

### Noise

![Input-referred noise density and the noise budget at tt](noise.png)

The noise budget is taken from the per-device contributions that ngspice's .noise reports for the noise
bench, with every block from its schematic so that devices keep their names. The two feedback resistors give
43 % of the output noise power and the injection pair 29 %, so the kit's poly resistors do make noise in
.noise. The density rises below 100 kHz because the offset loop removes the transimpedance there.

### Capacitance on IN

![Bandwidth and supply gain against extra capacitance on IN at slow_hot](pad_capacitance.png)

A pad and its ESD on IN, which the dummy does not carry, lower the bandwidth and unbalance the pair. At
slow_hot the bandwidth falls from 557 MHz with nothing added to 454 MHz with 200 fF. The supply gain is best
near 50 fF (-46.0 dB), because the dummy's MIM runs 13 % high at this corner, and rises to -22.0 dB at 200 fF.
Keep the pad and ESD capacitance on IN under about 100 fF, where the supply gain is still -30 dB.

The trim can't take up a capacitance from IN to VSS, because such a capacitance changes the main TIA's
response rather than the current it receives. With 150 fF from IN to VSS and a 0.3 pF photodiode, trimmed at
bring-up (`make pad-trim`, core extracted):

| Corner | Code | Ground gain to 100 MHz | Ground gain, 100 MHz to 1 GHz | Supply gain to 100 MHz | Supply gain, 100 MHz to 1 GHz |
|---|---|---|---|---|---|
| tt | 0 | -24.0 dB | +4.8 dB | -25.1 dB | -14.1 dB |
| slow_hot | 7 | -20.0 dB | +5.1 dB | -22.6 dB | -13.3 dB |

To match a pad, draw it over a metal shield tied to PDREF, so that the pad's plate capacitance returns to
the photodiode's bias like the photodiode's own. The trim then takes it up with the photodiode, within its
range of about 95 fF. The ESD devices' own capacitance to VSS stays unmatched, so keep it small. With 60 fF returned
this way (the same run, cshield), every trimmed row holds at tt and slow_hot with 0.255 and 0.3 pF, except the
ground gain from 100 MHz to 1 GHz at tt with 0.3 pF (-19.7 dB).

### Layout

Each block is drawn by its own script in `layout/` on the shared shapes of `layout/draw.py`, and passes its
own DRC, LVS and extraction (`signoff run signoff/BLOCK.toml`). The pictures are written by
`doc/layout_picture.py` and the floorplan by `doc/floorplan.py`. The blocks' areas are signoff's
CELL.area_um2 in the run on 3fb2bfa, and the front end's is the bounding box of the floorplan.

| Block | Size | Area |
|---|---|---|
| tia_pair | 75.0 x 103.0 um | 7727 um2 |
| postamp | 21.4 x 39.3 um | 842 um2 |
| offset_loop | 126.4 x 98.6 um | 12469 um2 |
| bias | 129.0 x 103.8 um | 13386 um2 |
| front end, the four placed | 209.0 x 204.6 um | 42765 um2 |

![The four blocks placed beside the IN and PDREF pads](floorplan.png)

The floorplan places tia_pair beside the IN and PDREF pads, the post-amplifier on top of it over the TIA
outputs, so that tiap and tian run 25 um, and the offset loop and the bias, which are mostly MIM, behind
them. The front end's netlist carries the loads of the straps between the blocks that the floorplan
estimates from the ports' places (metal2 or metal3 to substrate, from the kit's Magic technology file).
Matched nets are drawn as mirror images at the longer length of the two.

| Net | Strap | Load |
|---|---|---|
| IN and the dummy's input, to fbp and fbn | 44 um of metal2 | 3.7 fF each |
| tiap, tian | 25 um of metal2 | 2.1 fF each |
| OUTP, OUTN, to the offset loop | 49 um of metal2 | 4.2 fF each |
| vctl | 181 um of metal2 | 15.3 fF |
| vref | 292 um of metal3 | 27.5 fF |
| vbn | 315 um of metal3 | 29.7 fF |

![The drawn TIA pair core](tia_pair_layout.png)

The core is drawn by `layout/tia_pair.py`. The main and dummy M1 fingers are interleaved in one
common-centroid row with shorted dummies at its ends, RD and RF of both sides share one common-centroid
resistor array with dummy stripes at its ends, the injection pair is interleaved, and inp and inn leave the
core as mirror images. The MIM's top plate is contacted by a small via pad, so that little metal4 lies over
the plate. The two trim banks, 8 by 4 units each above their row of switches, are mirror images about the
pair's axis, each bit placed in point symmetry about its bank's centre; the decoder and the two filters sit
below them. The two PD headers, 24 gates each, sit on either side of the resistor array as mirror images.
The centroids bench holds the main and dummy centroids of every matched group within 0.1 um (all are 0 um).

![The drawn post-amplifier](postamp_layout.png)

The post-amplifier's LVT pair is one common-centroid row of 16 fingers a side (ABBABAAB from the centre
outward, so that both halves have the same sums of distances and of squared distances from the centre) with
a shorted pair at each end. The drains are contacted over their upper 1.6 um only, to keep the outputs'
capacitance low. The four load stripes a side are interleaved between dummy stripes above the pair, and the
50 tail fingers, each a copy of the 5 um bias unit, sit in two rows under it.

![The drawn offset loop](offset_loop_layout.png)

The offset loop's OTA pair is drawn in ABBA order and its matched loads side by side in the middle of their
row. The pre-filter is sixteen 24.6 um stripes, eight a side in series, interleaved between dummies, so that
both chains share a centroid. Cint is seven 30 um MIMs with their bottom plates on vref and their top plates
on vctl.

![The drawn bias block](bias_layout.png)

The bias's XM1 sits in the middle of a 3 x 3 array with the eight units of XM2, the two mirror rows are
interleaved and symmetric, and R1 lies between two end dummies. The long filter resistors are straight
stripes in series. The filter capacitors are four MIM plates, each over whole device groups, because a MIM
may not cover part of one (capm.10); this keeps the block within 130 by 110 um.

## Trim

The trim adds capacitance on whichever input is short of it, so that the photodiode and the dummy's MIM
present the same capacitance to PDREF at every capacitor corner. Each input has a bank of 31 identical MIM
units (1.73 um square) whose bottom plates a pfet_01v8 switches to PDREF. TRIM5 chooses the side (high: the
photodiode's, IN) and TRIM4 to TRIM0 switch in 16, 8, 4, 2 and 1 units; code 0 switches nothing in. A unit
adds 3.4 fF at cap low and 5.6 fF at cap high, and the 31 units span 95 fF at cap low (tia_pair block bench,
core extracted). The code is found once at bring-up (see Bring-up) and strapped on the board.

| Corner | 0.255 pF | 0.3 pF | 0.345 pF |
|---|---|---|---|
| tt | 10 | 0 | -10 |
| slow_cold, slow_hot | 15 | 7 | -1 |
| fast_cold, fast_hot | 2 | -10 | -26 |

The codes are those that the trim bench found in the sign-off runs on clean clones of 4a25908, b4fa36e, 02560fe and 3fb2bfa
(positive on IN, negative on the dummy's side), the same at both ends of PDREF's range.

## Power-down

PD high stops every current of the front end: the bias core, and its start-up through a pfet gated by PD in
series with the start-up's kick device; vbn and IBIAS; and each TIA, through a pfet header between VDD and its
RD (W = 192 um, L = 0.2 um, 25 Ohm at slow_cold against 800 Ohm of RD, the same in the main and the dummy TIA, so that the pair stays matched). vref and
vctl are both pulled to VSS, so power-down leaves Cint discharged rather than at whatever leakage makes of it.
The front end has no pull on PD; drive it from power-up, for example from a register that resets low.

The powerdown bench runs the front end, raises PD at 20 us, reads the supply current from 60 to 80 us, lowers
PD at 80 us and times IBIAS and OUTP - OUTN as they come back. Supply current with PD high, code 0, and the
time after PD falls until IBIAS stays within 10 % of its value before PD rose, at each corner (four blocks
extracted):

<!-- Written by `python3 -m gustia.crossings_table --markdown --row "powerdown_current:...:max" --row
"ibias_wake:...:max"` from spec/values.csv of `signoff run signoff/gustia.toml`, in .ci/run on a clean clone
of 3fb2bfa. -->

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| powerdown_current, nA | at most 1000 at tt, 10000 at every corner | 1.13 | 0.777 | 2.13 | 0.888 | 4.86 |
| ibias_wake, us | at most 10 | 3.93 | 5.07 | 4.71 | 3.33 | 3.08 |

The rows run at code 0. With a trim code set, the trim decoder's gates leak as well: 316 nA at fast_hot with
code +-31, from a copy of the bench with the code set (schematic, doc/design_notes.rst).

With PD high, vctl - vref is 0.004 to 0.014 mV at the five corners (powerdown bench logs of the same run). After PD falls the offset loop must charge
Cint from there to the injection that nulls the average photocurrent, so the output's return depends on the
light. Time after PD falls until OUTP - OUTN stays within 5 mV, from the same run:

| Average photocurrent | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| dark | under 0.1 us | under 0.1 us | under 0.1 us | under 0.1 us | under 0.1 us |
| 25.2 uA | 33.1 us | 40.4 us | 43.4 us | 25.0 us | 27.2 us |
| 39 uA | 38.4 us | 52.8 us | 51.5 us | 28.3 us | 30.2 us |

With light the return is 7 to 9 us slower than in the run on 02560fe. The powerdown bench at slow_cold
puts this on XC5 (31.8 us without it and 40.4 us with it at 25.2 uA), because vbn, with twice its
capacitance behind XR3, settles more slowly after PD falls.

With data, the real-number model starts from the Cint voltage of the powered-down operating point and gives
the settling of the period average to within 1 mV with the 50 uA pattern (wake_settle_us): 20.6 us at tt and
12.7 to 31.2 us over the corners, the same as from power-up, since the powered-down operating point leaves
0.1 to 0.7 uV on Cint (pd_state_mv, model bench in the same run).

## Loop stability

Every feedback loop of the front end, broken by double injection at each corner: the TIA's shunt feedback
(main and dummy, loop bench), the offset loop (loop bench), one of the OTA's follower loops with its load,
broken at gatep, and the bias core's mirror and beta-multiplier loop, broken at pgate (inner_loops bench, on
copies of the extracted cells). Phase margin in degrees, the worst of main and dummy for the TIA:

<!-- Written by `python3 -m gustia.crossings_table --markdown --row "tia_phase_margin:...:min" ...` from
spec/values.csv of `signoff run signoff/gustia.toml`, in .ci/run on a clean clone of 3fb2bfa. -->

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| tia_phase_margin | at least 50 | 85.1 | 82.2 | 83.4 | 88 | 91.3 |
| offset_loop_phase_margin | at least 60 | 76.9 | 75.6 | 77.7 | 76.3 | 78.6 |
| follower_phase_margin | at least 50 | 60.3 | 61.1 | 64.3 | 55.3 | 58.8 |
| bias_loop_phase_margin | at least 50 | 107 | 106 | 108 | 104 | 106 |

## Design choices

### Trim switches on the PDREF side

No switch touches an input: each unit's top plate sits on its input and its bottom plate is switched. An off
switch's drain floats, and with the n-well on PDREF it would settle within microvolts of PDREF on either
side, where the kit's model steps the off capacitance by 0.34 fF a unit. The n-well therefore sits on the
filtered supply, so the drain settles 0.1 to 0.6 V above PDREF. The switches' gates swing between VSS and
VDD filtered onto PDREF (3 MHz and 10 MHz), so that neither ground nor supply moving reaches an input through
a gate or a well. The switch is 1.3 kOhm at ss, -40 C and PDREF = 1.2 V, which limits the trimmed ground gain
above 100 MHz at slow_cold with many units switched in.

### Headroom at the slow, cold corner

Every stage is stacked from the TIA's output level, which is one standard-threshold V_GS above VSS (0.88 V at
tt). At slow_cold the threshold is highest and the supply lowest, so the chain is sized there. M1 is wide
(W = 60 um at L = 0.15 um) so that its V_GS stays near 0.8 V, and RD drops 0.79 V at slow_cold against 0.92 V
at tt (tia_pair bench in `make crossings`). The injection pair is wide and lightly degenerated so that its
sources sit near 0.43 V and its tail stays saturated; its drains keep at least 63 mV over V_DSAT at every
crossing corner. The offset loop's OTA drives its load gates from followers instead of diode-connecting them,
because a diode would hold its drains a V_SG below VDD, under the input pair's sources at 1.55 V. The bias's
cascodes are biased from the core's own branches so that the core keeps its V_DS at slow_cold. The tightest
headroom found is not cold but hot: the post-amplifier's tail keeps 52 mV over V_DSAT on a '1' bit at ss with
low resistors at 85 C, where the bias current is highest (doc/crossings.rst).

### nfet_01v8_lvt only in the post-amplifier pair

The post-amplifier's input pair sits on the TIA's output, and its tail's V_DSAT reaches 0.158 V at the hot,
slow corners. With nfet_01v8 in the pair, the postamp bench gives the tail 0.185 V at tt and 0.111 V at slow_cold;
with nfet_01v8_lvt it gives 0.271 V and 0.184 V (a scratch copy of the cell with the pair swapped, `signoff
sim signoff/gustia.toml postamp_tt`). Everywhere else standard-threshold devices are used, because they
match better (3.36 mV um against 5.46 mV um) and leak less, and no other stage is short of headroom.

### Feedback and load resistors in res_high_po

RF and RD set the transimpedance and the TIA's gain, and they must track between the main TIA and the dummy.
res_high_po (325 Ohm per square) keeps RF (2.56 kOhm) and RD (800 Ohm) short, so their capacitance to the
substrate is small against the 0.3 pF input, and wide (1.41 um and 5.73 um), so that their mismatch
(2.06 % um) stays under the offset loop's range. Its temperature coefficient (+0.51e-3 per K) moves RF by
6 % (0.5 dB) over the temperature range. res_xhigh_po was not used, because ngspice loses its
temperature coefficient and can find a false operating point with it.

## Real-number model

`model/` holds a SystemVerilog model with real-valued ports, built by Verilator. Its parameters are fitted at
each corner from the blocks' own netlists (all four extracted), and its bandwidth is held within 10 % of the
transistors' at the same corner (model_bandwidth). It gives the long PRBS7 eyes with noise and the offset
loop's settling with data after power-up and after PD falls (from the Cint voltage of the powered-down
operating point), which the transistor benches can't afford. Run it alone with
`make model CORNER=tt`.

## Bring-up

Hold PD low from power-up; high powers the front end down (see Power-down).

1. Check the bias first: IBIAS should sink 15 to 27 uA, and the supply current should be near 3.4 mA at
   1.8 V.
2. Check the output level: with no light, OUTP and OUTN sit near VDD - 0.23 V and within a few mV of each
   other.
3. Apply a constant photocurrent of up to 25 uA and check that OUTP - OUTN returns to within 1 mV in about
   20 to 30 us, as the offset loop settles.
4. Drive a light step or a PRBS pattern and look at OUTP - OUTN: it rises with light by about 7.5 kOhm times
   the photocurrent swing at tt.
5. Trim the dummy to the photodiode, at 1.8 V and room temperature. Put a small tone (10 MHz) on the
   photodiode's bias, which PDREF follows, and watch OUTP - OUTN. Its phase against the tone tells which
   side is short of capacitance: set TRIM5 for that side and bisect TRIM4 to TRIM0 on the sign of the
   residue, then keep whichever of the last two codes leaves the least residue from 1 kHz to 100 MHz, and
   strap it. If OUTP - OUTN follows the tone strongly at every code, PDREF is open or tied elsewhere.
