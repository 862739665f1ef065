# gustia

gustia is a 622 Mb/s optical-receiver front end for SkyWater SKY130. It turns the current of an external
0.3 pF photodiode into a differential voltage of at least 66 dBOhm from one 1.8 V supply (1.71 to 1.89 V,
-40 to 85 C). A dummy TIA, sized, loaded and biased like the main TIA, sees the supply exactly as the main
TIA does, and the post-amplifier takes the difference of the two, so ripple from a noisy neighbour arrives
as common mode.

```
  clean PD bias                                    VDD (noisy)
       |
   [PD 0.3 pF]  IN                            tiap
       +-----+--[ main TIA: M1, RD, RF ]----------+--[ post-amp     ]--+-- OUTP
             |                                    |  [ LVT pair, RL ]  +-- OUTN
   MIM 0.3 pF+--[ dummy TIA: M1, RD, RF ]--tian---+        |      |
      |      |                                          senp   senn
    PDREF    +--< injection pair <-- vctl <--[ offset loop: RC, OTA, Cint to vref ]
      |
   [ trim banks: 31 units on IN, 31 on the dummy's input, to PDREF ] <-- TRIM[5:0]
                   ^ vref, vbn
   [ bias: beta multiplier + start-up ] --> vbn, vref, IBIAS (20 uA sink)
```

The offset loop senses OUTP and OUTN through an RC pre-filter, integrates on Cint and steers the injection
pair until the differential output is zero. This removes the average photocurrent, the TIA pair's mismatch
and the post-amplifier's offset together, and sets the low cut-off near 36 kHz (ac bench at tt). A weak-inversion beta
multiplier with start-up biases the tails (vbn), the injection pair's reference gate (vref) and a 20 uA
IBIAS sink for the next stage.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | input | photodiode anode; photocurrent flows into IN |
| PDREF | input | return of the dummy's 0.3 pF and of the trim banks; tie it on the board to the photodiode's cathode, beside the photodiode, with no series part, and never to VDD or VSS, so that both TIA inputs see the same reference when the chip's ground moves; 1.2 V to VDD - 0.3 V |
| TRIM[5:0] | input | static trim code, 1.8 V logic: TRIM5 high adds capacitance on the photodiode's side (IN), low on the dummy's; TRIM4 to TRIM0 switch in 16, 8, 4, 2 and 1 units of 3.4 to 5.6 fF; 0 switches nothing in |
| OUTP, OUTN | output | differential output, OUTP - OUTN rises with light; drives one post-amplifier-sized stage |
| IBIAS | output | 20 uA current sink for the next stage |
| PD | input | power-down, 1.8 V logic, high = off: stops every current of the front end (see Power-down); static, and driven from power-up, since the front end has no pull on it |
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |

## Blocks

| Cell | File | Contents |
|---|---|---|
| tia_pair | cells/tia_pair.spice, layout/tia_pair.py | main and dummy TIAs (nfet_01v8 M1, res_high_po RD and RF), dummy 0.3 pF MIM to PDREF, degenerated injection pair and its tail, two trim banks of 31 MIM units switched to PDREF by pfets, their decoder and two RC filters, a pfet header gated by PD above each RD; drawn |
| postamp | cells/postamp.spice, layout/postamp.py | nfet_01v8_lvt differential pair, res_high_po loads, 1 mA tail; drawn |
| offset_loop | cells/offset_loop.spice, layout/offset_loop.py | res_high_po pre-filter, OTA with a mirrored output stage, 12.7 pF Cint from vctl to vref, an nfet that pulls vctl to VSS with PD high; drawn |
| bias | cells/bias.spice, layout/bias.py | weak-inversion beta multiplier, start-up with a PD pfet in series with its kick device, RC-filtered vbn and vref, IBIAS sink; PD stops the core and pulls vbn, vref and IBIAS's gate off; drawn |
| frontend | cells/frontend.spice | top level; straps the TIA loops and the OTA output to vctl, with estimated strap loads from the floorplan |

Every block is drawn by its own short script in `layout/` with klayout.db into `build/gds/BLOCK.gds` (`make
layout`), from the shapes of `layout/draw.py`, which draws and does not place or route. The core, tia_pair,
is 75.0 um by 103.0 um. The main and dummy M1 fingers are
interleaved in one common-centroid row with shorted end fingers, RD and RF of both sides share one resistor
array in common centroid with dummy stripes at its ends, the injection pair is interleaved, and inp and inn
leave the core as mirror images. The two trim banks are mirror images about the pair's axis, each unit beside
the mirrored place of its twin, so both inputs see the same wiring; the decoder and the filters sit below the
banks, away from the inputs. The centroids bench reads the drawing and holds each matched group's main and
dummy centroids within 0.1 um.

| Block | Size | Matching |
|---|---|---|
| tia_pair | 75.0 x 103.0 um | see above |
| postamp | 21.4 x 39.3 um | LVT pair in one common-centroid row (ABBABAAB from the centre outward) with shorted end pairs; the four load stripes a side interleaved between dummy stripes; the 50 tail fingers, each a copy of the bias unit, in two rows under the pair |
| offset_loop | 126.4 x 98.6 um | OTA pair in ABBA order; the matched loads side by side in the middle of their row; the pre-filter's sixteen 24.6 um stripes interleaved between dummies; Cint as seven 30 um MIMs with their bottom plates on vref |
| bias | 129.0 x 103.8 um | XM1 in the middle of a 3 x 3 array with the eight units of XM2; the two mirror rows interleaved and symmetric; R1 between end dummies; the filter MIMs as four plates, each over whole device groups, with XC5 (LVT gate capacitance on vbn) under XC4 and XC2; pgate and pcascode shielded by VDD |

Every row of the front end is simulated with the four blocks as extracted from their layouts (capacitance
only). Magic lists each finger of a transistor as a device of its own; `make fingers` writes Magic's netlists
(`signoff extract layout/extract.toml`) with the fingers of each transistor merged into one device by
`gustia/fingers.py`, which keeps every wiring capacitance, and signoff/gustia.toml names these as the cells'
extraction. The block configurations sign off on Magic's netlists as they are. `cells/frontend.spice` adds the loads of the straps between the blocks, estimated by
`doc/floorplan.py` from the blocks placed to scale beside the IN and PDREF pads (209 x 205 um in all).

![tia_pair layout](doc/tia_pair_layout.png)

![The four blocks placed](doc/floorplan.png)

Each leaf cell has its own bench in `benches/blocks` (`make blocks`). The front-end benches in `benches`
drive IN through the photodiode model (0.3 pF to a clean bias and a current source with 150 ps edges), load
OUTP and OUTN with one more post-amplifier on its own supply, and load IBIAS with a diode-connected
pfet_01v8.

## Results

The Source column says, row by row, which netlists made the figure: the four blocks as extracted from
their layouts, or the real-number model, whose parameters are fitted at each corner from those same
netlists. The datasheet lists each row's change from the schematics to the extracted blocks. ground_gain is the project's own row; it is missed at the slow and
fast corners and stays in `signoff/pending` (see doc/design_review.rst, finding 14).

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

Each drawn block also has its own sign-off, `signoff/BLOCK.toml` (DRC in KLayout's deck and Magic's full
rules, LVS in Magic and netgen, extraction), with rows on its block bench alone at tt, slow_cold and
fast_hot. The core's:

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

The post-amplifier's (extracted with wire resistance too, so that its offset row reads the wiring):

<!-- results postamp: begin -->
Written by `python3 scripts/readme_table.py` from the spec/table.md of `signoff run signoff/postamp.toml, in .ci/run on a clean clone of 3fb2bfa`.

| Row | Source | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| differential gain at 1 MHz, loaded by the next stage, extracted block | postamp extracted | at least 1.5 | 2.5006 | V/V | fast_hot | 2.5006 | 4.0574 | met |
| differential -3 dB bandwidth, loaded by the next stage, extracted block | postamp extracted | at least 1 | 1.0612 | GHz | slow_cold | 1.0612 | 1.5919 | met |
| input-referred offset of one half against its mirror image, both inputs at one level, extracted block | postamp extracted | at most 0.2 | 0.091773 | mV | fast_hot | 0.083708 | 0.091773 | met |
<!-- results postamp: end -->

The offset loop's:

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

The bias block's:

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

## Running it

You need ngspice 45, Magic, netgen, KLayout, Verilator 5, the sky130A PDK under `$PDK_ROOT`, Python 3 with
its venv module, and `signoff`, the project's sign-off tool. `make` makes its own Python environment in
`build/venv` from `requirements.txt` (numpy, scipy, matplotlib, pytest and the klayout module) the first time
it runs. `signoff` runs every bench at every corner and mismatch sample and holds each figure
to the specification's limits. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

Run the front end's PRBS7 eye at tt:

    make eye

Run the tests and the whole sign-off (this is what CI runs, through `.ci/run`):

    make check

One bench at one corner, while designing:

    make bench BENCH=ac CORNER=slow_cold

| Bench | Prints |
|---|---|
| ac | tz_dbohm at 10 MHz, bw_mhz, low_cutoff_khz, dark and at 25 uA average; at the trim code that a row sets (`code`, 0 otherwise) |
| loop | tia_pm_deg (main and dummy), offset_pm_deg, by double injection; only falling unity crossings count |
| psrr | supply_gain_db (VDD alone) and ground_gain_db (the chip's ground and VDD against the board) from 1 kHz to 100 MHz, vref_ripple_db, vbn_ripple_db, dark and at 25 uA |
| offset | offset_mv and vctl_ref_mv from the operating point, dark and at 25 uA; max_average_offset_mv at 39 uA, the largest average that the datasheet quotes |
| noise | noise_na, output noise integrated from 1 kHz to 500 MHz over the transimpedance at 10 MHz, at the trim code that a row sets |
| trim | trim_code found as a bring-up would (1.8 V, 27 C), then ground_gain_db and supply_gain_db to 100 MHz, ground_gain_1g_db and supply_gain_1g_db from 100 MHz to 1 GHz, and code_margin, with the code held at the corner, for a photodiode of 0.255, 0.3 or 0.345 pF (`gustia/trim.py`) |
| power | power_mw, mean supply power of a transient at 25 uA |
| prbs | eye_pct and mean_mv of PRBS7 at 10 and 50 uA peak to peak (`gustia/eye.py`) |
| startup | iref_ua, the IBIAS current after 1 us and 1 ms supply ramps |
| powerdown | one transient each dark, at 25.2 uA and at 39 uA: PD rises at 20 us and falls at 80 us; idd_pd_na (supply current with PD high, dark), ibias_wake_us (time after PD falls until IBIAS stays within 10 % of its value before PD rose; 120 us if it never does), vctl_ref_pd_mv, and offset_settle_dark_us, offset_settle_25ua_us, offset_settle_39ua_us (until OUTP - OUTN stays within 5 mV) |
| inner_loops | follower_pm_deg (one of the OTA's follower loops, broken at gatep) and bias_pm_deg (the bias core's loop, broken at pgate), by double injection in copies of the cells (`gustia/inner_loops.py`) |
| model | bw_error_pct, eye_pct (long PRBS7 with noise, 10 and 50 uA), settle_us, wake_settle_us, pd_state_mv, loop_unity_khz, and the fitted parameters (`gustia/model.py`) |

## The real-number model

`model/` holds a SystemVerilog model of the front end with real-valued ports, one module a block, built by
Verilator (`--binary`) into `build/model/Vgustia_model` and stepped at a fixed time step. Its equations:

| Block | Equation |
|---|---|
| TIA pair | v_tia = tia_z0 w0^2 / (s^2 + s w0 / tia_q + w0^2) (i_pd + i_noise - i_inj) |
| post-amplifier | v_out = out_limit tanh(pa_gain v_tia / out_limit) / (1 + s / (2 pi pa_fp)) |
| offset loop | cint d(vd)/dt = ota_imax tanh(ota_gm v_f / ota_imax) - ota_go vd, with v_f = v_out / (1 + s / (2 pi ota_fp)) |
| injection pair | i_inj = inj_range tanh(inj_gm vd / inj_range) |

The model bench (`python3 -m gustia.model`) fits these parameters at each corner from two ngspice runs of
the blocks, wired as in the front end with the four blocks extracted: the TIA pair and the post-amplifier from one AC
sweep, the offset loop's integrator from the same sweep with the loop opened above a few microhertz, and the
limits, the injection pair and the OTA's current from slow ramps in a transient. It also runs the whole front end on
transistors for the bandwidth that the model must match and for the input-referred noise, which the model adds
as seeded white samples, and the front end's operating point with PD high for the voltage that power-down
leaves on Cint (pd_state_mv; power-down ties vctl and vref both to VSS). It then runs the model four times: a
1 uA step (bandwidth), 110 periods of PRBS7 at 10 and 50 uA peak to peak with noise (eye), power-up with the
50 uA pattern from a discharged Cint, and the same after PD falls, from the powered-down Cint voltage
(settling of the period average to within 1 mV: settle_us and wake_settle_us). Run it alone at one corner, for long patterns without the
transistor benches:

    make model CORNER=tt

Longer runs are make targets outside CI, each recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| `make mismatch` | offset and psrr at tt over 300 fixed seeds | doc/mismatch.md |
| `make crossings` | the block benches, a headroom bench and the trim bench at the crossing corners (benches/crossings.toml) | doc/crossings.rst |
| `make pad-trim` | the trim bench with a pad on IN: 150 fF to VSS, and 60 fF over a shield tied to PDREF | doc/datasheet.md |
| `make opcheck` | the operating point against a supply-ramp transient at the five corners | doc/design_notes.rst |
| `make doc/BLOCK_layout.png` | the picture of a drawn block | doc/ |
| `make doc/floorplan.png` | the four blocks placed, and the strap loads that `cells/frontend.spice` carries | doc/floorplan.png |

The PRBS7 pattern (x^7 + x^6 + 1) is written by `python3 -m gustia.prbs` into `build/prbs` when you run
`make`. It holds the pattern's average for 5 ns before the first edge, so the offset loop is settled at the
start of the transient. Three periods are simulated and the last two are measured.

## Bring-up

Hold PD low from power-up; high powers the front end down (see the datasheet's Power-down).

1. Check the bias first: IBIAS should sink 14 to 28 uA (startup bench, every corner), and the supply current
   should be near 3.4 mA at 1.8 V (power bench at tt).
2. Check the output level: with no light, OUTP and OUTN sit near VDD - 0.23 V and within a few mV of each
   other (offset bench at tt).
3. Apply a constant photocurrent of up to 25 uA and check that OUTP - OUTN returns to within a few mV in
   about 20 us, as the offset loop settles.
4. Drive a light step or a PRBS pattern and look at OUTP - OUTN: it rises with light by about 7.5 kOhm times
   the photocurrent swing at tt (77.5 dBOhm, ac bench).
5. Trim the dummy to the photodiode, at 1.8 V and room temperature. Put a small tone (10 MHz) on the
   photodiode's bias, which PDREF follows, and watch OUTP - OUTN. Its phase against the tone tells which side
   is short of capacitance: set TRIM5 for that side and bisect TRIM4 to TRIM0 on the sign of the residue,
   then keep whichever of the last two codes leaves the least residue from 1 kHz to 100 MHz. The code then
   holds over supply and temperature. If OUTP - OUTN follows the tone strongly at every code, PDREF is open
   or tied elsewhere.

The trim bench finds these codes (`signoff run` in `.ci/run` on clean clones of 4a25908, b4fa36e, 02560fe and 3fb2bfa, PDREF at both
ends of its range):

| Corner | 0.255 pF | 0.3 pF | 0.345 pF |
|---|---|---|---|
| tt | 10 | 0 | -10 |
| slow_cold, slow_hot | 15 | 7 | -1 |
| fast_cold, fast_hot | 2 | -10 | -26 |

## Documents

- `doc/datasheet.md`: the user's datasheet, with every figure, its source and its curves.
- `doc/design_review.rst`: the reviews of the architecture, of the first cut, of the PDREF pin, of the trim
  and of the power-down, with the test or run that covers each finding.
- `doc/crossings.rst`, `doc/mismatch.md`: the crossing corners and the 300-seed mismatch run.
- `doc/design_notes.rst`: failures met during design, with cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built, with its reason.
