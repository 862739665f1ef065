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
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |

## Blocks

| Cell | File | Contents |
|---|---|---|
| tia_pair | cells/tia_pair.spice, layout/tia_pair.py | main and dummy TIAs (nfet_01v8 M1, res_high_po RD and RF), dummy 0.3 pF MIM to PDREF, degenerated injection pair and its tail, two trim banks of 31 MIM units switched to PDREF by pfets, their decoder and two RC filters; drawn |
| postamp | cells/postamp.spice | nfet_01v8_lvt differential pair, res_high_po loads, 1 mA tail |
| offset_loop | cells/offset_loop.spice | res_high_po pre-filter, OTA with a mirrored output stage, 12.7 pF Cint from vctl to vref |
| bias | cells/bias.spice | weak-inversion beta multiplier, start-up, RC-filtered vbn and vref, IBIAS sink |
| frontend | cells/frontend.spice | top level; straps the TIA loops and the OTA output to vctl |

The core, tia_pair, is drawn by `layout/tia_pair.py` with klayout.db into `build/gds/tia_pair.gds` (`make
layout`), 75.0 um by 101.3 um, from the shapes of `layout/draw.py`. The main and dummy M1 fingers are
interleaved in one common-centroid row with shorted end fingers, RD and RF of both sides share one resistor
array in common centroid with dummy stripes at its ends, the injection pair is interleaved, and inp and inn
leave the core as mirror images. The two trim banks are mirror images about the pair's axis, each unit beside
the mirrored place of its twin, so both inputs see the same wiring; the decoder and the filters sit below the
banks, away from the inputs. The centroids bench reads the drawing and holds each matched group's main and
dummy centroids within 0.1 um. Every row of the front end is
simulated with this core as extracted (capacitance only) and the other blocks as schematics with estimated
wire loads.

![tia_pair layout](doc/tia_pair_layout.png)

Each leaf cell has its own bench in `benches/blocks` (`make blocks`). The front-end benches in `benches`
drive IN through the photodiode model (0.3 pF to a clean bias and a current source with 150 ps edges), load
OUTP and OUTN with one more post-amplifier on its own supply, and load IBIAS with a diode-connected
pfet_01v8.

## Results

The Source column says, row by row, which netlists made the figure: tia_pair as extracted from its layout and
the other blocks as schematics with junction areas and estimated wire loads, or the real-number model, whose
parameters are fitted at each corner from those same netlists. signoff's Status column says "on the schematic" because three of
the four blocks are still schematics. ground_gain is the project's own row; it is missed at the slow and
fast corners and stays in `signoff/pending` (see doc/design_review.rst, finding 14).

<!-- results: begin -->
Written by `python3 scripts/readme_table.py` from the spec/table.md of `signoff run signoff/gustia.toml, in .ci/run on a clean clone of 4a25908`.

| Row | Source | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| differential transimpedance at 10 MHz | tia_pair extracted; postamp, offset_loop, bias schematic | at least 66 | 75.179 | dBOhm | fast_hot | 75.179 | 79.094 | met on the schematic |
| -3 dB bandwidth of the differential transimpedance | tia_pair extracted; postamp, offset_loop, bias schematic | at least 350 | 565.54 | MHz | slow_hot | 565.54 | 805.05 | met on the schematic |
| TIA loop phase margin, main and dummy | tia_pair extracted; postamp, offset_loop, bias schematic | at least 50 | 83.52 | deg | slow_cold | 83.52 | 92.702 | met on the schematic |
| offset-cancellation loop phase margin | tia_pair extracted; postamp, offset_loop, bias schematic | at least 60 | 75.531 | deg | slow_cold | 75.531 | 78.543 | met on the schematic |
| supply to differential output, worst from 1 kHz to 100 MHz | tia_pair extracted; postamp, offset_loop, bias schematic | at most -20 | -33.694 | dB | slow_hot | -48.797 | -33.694 | met on the schematic |
| supply to differential output, every mismatch sample | tia_pair extracted; postamp, offset_loop, bias schematic | at most -20 | -43.366 | dB | tt sample 2 | -51.026 | -43.366 | met on the schematic |
| supply to differential output, stretch | tia_pair extracted; postamp, offset_loop, bias schematic | at most -30 | -33.694 | dB | slow_hot | -48.797 | -33.694 | met on the schematic (stretch) |
| untrimmed differential output offset from the operating point | tia_pair extracted; postamp, offset_loop, bias schematic | at most 5 | 2.6167 | mV | tt sample 21 | 0.024037 | 2.6167 | met on the schematic |
| input-referred noise current, output noise to 500 MHz over midband transimpedance | tia_pair extracted; postamp, offset_loop, bias schematic | at most 200 | 123.05 | nA | tt | 123.05 | 123.05 | met on the schematic |
| input-referred noise current, stretch | tia_pair extracted; postamp, offset_loop, bias schematic | at most 150 | 123.05 | nA | tt | 123.05 | 123.05 | met on the schematic (stretch) |
| supply power from a transient | tia_pair extracted; postamp, offset_loop, bias schematic | at most 9 | 6.0838 | mW | tt | 6.0838 | 6.0838 | met on the schematic |
| eye opening about 0 V, share of Ipp x 1995 Ohm, worst of 10 and 50 uA patterns | tia_pair extracted; postamp, offset_loop, bias schematic | at least 70 | 355.43 | % | tt | 355.43 | 372.2 | met on the schematic |
| eye opening about 0 V, share of Ipp x 1995 Ohm, worst of 10 and 50 uA patterns | tia_pair extracted; postamp, offset_loop, bias schematic | at least 70 | 276.03 | % | fast_cold | 276.03 | 448.61 | met on the schematic |
| bias reference current after fast and slow supply ramps | tia_pair extracted; postamp, offset_loop, bias schematic | at least 10, at most 40 | 14.757 | uA | slow_cold | 14.757 | 26.474 | met on the schematic |
| model bandwidth against the transistors at the same corner | model | at most 10 | 2.5704 | % | slow_hot | 0.52647 | 2.5704 | met on the schematic |
| long PRBS7 eye from the model, recorded | model | no limit | 326.71 | % | tt | 247.35 | 419.15 | measured on the schematic (stretch) |
| offset-loop settling after power-up with data, from the model, recorded | model | no limit | 19.803 | us | tt | 12.249 | 30.215 | measured on the schematic (stretch) |
| OUTP - OUTN against the chip's ground moving against the board, 1 kHz to 100 MHz, dark and at 25 uA average | tia_pair extracted; postamp, offset_loop, bias schematic | at most -20 | -13.006 | dB | slow_hot | -57.669 | -13.006 | missed on the schematic |
| -3 dB bandwidth with the core extracted, before the integrator's pad on IN | tia_pair extracted; postamp, offset_loop, bias schematic | at least 420 | 565.54 | MHz | slow_hot | 565.54 | 805.05 | met on the schematic |
| -3 dB bandwidth with all 31 trim units on the main (31) or the dummy (-31) input | tia_pair extracted; postamp, offset_loop, bias schematic | at least 420 | 483.5 | MHz | slow_hot code=31 | 483.5 | 806.51 | met on the schematic |
| input-referred noise current with all 31 trim units on either input (the plan's budget) | tia_pair extracted; postamp, offset_loop, bias schematic | at most 130 | 123.99 | nA | tt code=31 | 123.98 | 123.99 | met on the schematic |
| trimmed: OUTP - OUTN against the chip's ground moving, 1 kHz to 100 MHz | tia_pair extracted; postamp, offset_loop, bias schematic | at most -30 | -39.777 | dB | slow_hot cpd=255f | -58.199 | -39.777 | met on the schematic |
| trimmed: OUTP - OUTN against the chip's ground moving, 100 MHz to 1 GHz | tia_pair extracted; postamp, offset_loop, bias schematic | at most -20 | -16.989 | dB | slow_cold cpd=255f | -32.257 | -16.989 | missed on the schematic |
| trimmed: supply to OUTP - OUTN, 1 kHz to 100 MHz | tia_pair extracted; postamp, offset_loop, bias schematic | at most -40 | -43.562 | dB | slow_cold cpd=255f | -49.904 | -43.562 | met on the schematic |
| trimmed: supply to OUTP - OUTN, 100 MHz to 1 GHz | tia_pair extracted; postamp, offset_loop, bias schematic | at most -30 | -33.764 | dB | slow_cold cpd=255f | -50.76 | -33.764 | met on the schematic |
| trimmed: supply to OUTP - OUTN, 1 kHz to 100 MHz, every mismatch sample, each trimmed afresh | tia_pair extracted; postamp, offset_loop, bias schematic | at most -40 | -43.047 | dB | tt cpd=255f sample 2 | -51.73 | -43.047 | met on the schematic |
| steps between the code found and the nearer end of the range | tia_pair extracted; postamp, offset_loop, bias schematic | at least 1 | 5 | steps | fast_cold cpd=345f | 5 | 31 | met on the schematic |
| offset-loop unity-gain frequency of the model, fitted from the blocks at the corner | model | at least 5, at most 100 | 32.331 | kHz | slow_hot | 32.331 | 69.552 | met on the schematic |
<!-- results: end -->

The drawn core also has its own sign-off, `signoff/tia_pair.toml` (DRC in KLayout's deck and Magic's full
rules, LVS in Magic and netgen, extraction), with rows on its block bench alone:

<!-- results tia_pair: begin -->
Written by `python3 scripts/readme_table.py` from the spec/table.md of `signoff run signoff/tia_pair.toml, in .ci/run on a clean clone of 4a25908`.

| Row | Source | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| main minus dummy output against VDD, equal MIMs on both inputs, 1 kHz to 1 GHz, extracted core | tia_pair extracted | at most -50 | -55.694 | dB | slow_cold | -60.091 | -55.694 | met |
| capacitance added by all 31 units on the smaller side, extracted core | tia_pair extracted | at least 90 | 95.396 | fF | fast_hot | 95.396 | 159.7 | met |
| capacitance added by one unit on either input, extracted core | tia_pair extracted | at most 6 | 5.6433 | fF | slow_cold | 3.418 | 5.6433 | met |
| main TIA loop phase margin, extracted core | tia_pair extracted | at least 50 | 81.303 | deg | slow_cold | 81.303 | 91.667 | met |
| dummy TIA loop phase margin, extracted core | tia_pair extracted | at least 50 | 81.299 | deg | slow_cold | 81.299 | 91.663 | met |
| distance between the centroids of the main and dummy M1 fingers | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
| distance between the centroids of the main and dummy RD stripes | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
| distance between the centroids of the main and dummy RF stripes | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
| distance between the centroids of the vctl and vref fingers | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
| largest distance over the five bits between a main bit's centroid and its dummy twin's mirror image | tia_pair extracted | at most 0.1 | 0 | um | tt | 0 | 0 | met |
<!-- results tia_pair: end -->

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
| offset | offset_mv and vctl_ref_mv from the operating point, dark and at 25 uA |
| noise | noise_na, output noise integrated from 1 kHz to 500 MHz over the transimpedance at 10 MHz, at the trim code that a row sets |
| trim | trim_code found as a bring-up would (1.8 V, 27 C), then ground_gain_db and supply_gain_db to 100 MHz, ground_gain_1g_db and supply_gain_1g_db from 100 MHz to 1 GHz, and code_margin, with the code held at the corner, for a photodiode of 0.255, 0.3 or 0.345 pF (`gustia/trim.py`) |
| power | power_mw, mean supply power of a transient at 25 uA |
| prbs | eye_pct and mean_mv of PRBS7 at 10 and 50 uA peak to peak (`gustia/eye.py`) |
| startup | iref_ua, the IBIAS current after 1 us and 1 ms supply ramps |
| model | bw_error_pct, eye_pct (long PRBS7 with noise, 10 and 50 uA), settle_us, loop_unity_khz, and the fitted parameters (`gustia/model.py`) |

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
the blocks, wired as in the front end with tia_pair extracted: the TIA pair and the post-amplifier from one AC
sweep, the offset loop's integrator from the same sweep with the loop opened above a few microhertz, and the
limits, the injection pair and the OTA's current from DC sweeps. It also runs the whole front end on
transistors for the bandwidth that the model must match and for the input-referred noise, which the model adds
as seeded white samples. It then runs the model three times: a 1 uA step (bandwidth), 110 periods of PRBS7 at
10 and 50 uA peak to peak with noise (eye), and power-up with the 50 uA pattern from a discharged Cint
(settling of the period average to within 1 mV). Run it alone at one corner, for long patterns without the
transistor benches:

    make model CORNER=tt

Longer runs are make targets outside CI, each recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| `make mismatch` | offset and psrr at tt over 300 fixed seeds | doc/mismatch.md |
| `make crossings` | the block benches, a headroom bench and the trim bench at the crossing corners (benches/crossings.toml) | doc/crossings.rst |
| `make pad-trim` | the trim bench with a pad on IN: 150 fF to VSS, and 60 fF over a shield tied to PDREF | doc/datasheet.md |
| `make opcheck` | the operating point against a supply-ramp transient at the five corners | doc/design_notes.rst |
| `doc/tia_pair_layout.png` | the picture of the drawn core | |

The PRBS7 pattern (x^7 + x^6 + 1) is written by `python3 -m gustia.prbs` into `build/prbs` when you run
`make`. It holds the pattern's average for 5 ns before the first edge, so the offset loop is settled at the
start of the transient. Three periods are simulated and the last two are measured.

## Bring-up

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

The trim bench finds these codes (`signoff run` in `.ci/run` on a clean clone of 4a25908, PDREF at both
ends of its range):

| Corner | 0.255 pF | 0.3 pF | 0.345 pF |
|---|---|---|---|
| tt | 10 | 0 | -10 |
| slow_cold, slow_hot | 15 | 7 | -1 |
| fast_cold, fast_hot | 2 | -10 | -26 |

## Documents

- `doc/datasheet.md`: the user's datasheet, with every figure, its source and its curves.
- `doc/design_review.rst`: the reviews of the architecture, of the first cut and of the PDREF pin, with the
  test or run that covers each finding.
- `doc/crossings.rst`, `doc/mismatch.md`: the crossing corners and the 300-seed mismatch run.
- `doc/design_notes.rst`: failures met during design, with cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built, with its reason.
