Crossing corners
================

The locked corners move process, passives, supply and temperature together: slow transistors meet high
resistors and capacitors at 1.71 V, and fast transistors meet low ones at 1.89 V. The crossing corners pull
them apart inside the specification's ranges (1.71 to 1.89 V, -40 to 85 C), so that a block which relies on
one of them tracking another shows up. Each block's own bench runs once at every crossing, and a front-end
headroom bench reads the saturation margins with the bias block's own currents and vref. The trim bench
finds its code as a bring-up would and holds it at each crossing. CI runs none of this.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - VDD (V)
     - Temperature (C)
   * - slow_cold
     - ss
     - high
     - 1.71
     - -40
   * - fast_hot_1v71
     - ff
     - low
     - 1.71
     - 85
   * - ss_low_rc_cold
     - ss
     - low
     - 1.71
     - -40
   * - ss_low_rc_hot
     - ss
     - low
     - 1.71
     - 85
   * - ff_high_rc_cold
     - ff
     - high
     - 1.71
     - -40
   * - ff_high_rc_hot
     - ff
     - high
     - 1.71
     - 85

slow_cold is also a locked corner. The other locked corners (tt, slow_hot, fast_cold and fast_hot) are
repeated in the configuration, so that every table below has them beside the crossings.

Running the crossings
---------------------

``benches/crossings.toml`` holds the corners, the benches and the rows. Run all of them with::

    make crossings

which runs ``signoff run benches/crossings.toml -j 2`` and leaves its tables in
``build/signoff/crossings/spec``. To run one bench at one corner::

    signoff sim benches/crossings.toml headroom --corner ss_low_rc_hot

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - What it holds
   * - tia_pair
     - ``benches/blocks/tia_pair.sp``
     - Main and dummy TIA with an ideal 20 uA bias unit and vref at 1.15 V, loaded by a post-amplifier.
   * - postamp
     - ``benches/blocks/postamp.sp``
     - Post-amplifier with its input at 0.88 V and an ideal 20 uA bias unit, loaded by the next stage.
   * - offset_loop
     - ``benches/blocks/offset_loop.sp``
     - Offset loop closed through a stand-in front end of gain -0.75, with an ideal 20 uA bias unit.
   * - bias
     - ``benches/blocks/bias.sp``
     - Bias block after 1 us and 1 ms supply ramps, with its vbn, vref and IBIAS loads.
   * - headroom
     - ``benches/crossings/headroom.sp``
     - The four cells wired as in ``cells/frontend.spice``, with vctl held by a source. It reads V_DS over
       V_DSAT dark, at the 50 uA pattern's average (25.2 uA) with the offset nulled, and on a 50.4 uA '1'
       bit with vctl held at that null.
   * - trim
     - ``python3 -m gustia.trim``
     - The four cells wired as in ``cells/frontend.spice``. It finds the trim code at 1.8 V and 27 C and
       holds it at the corner, for photodiodes of 0.255, 0.3 and 0.345 pF (the trim section below).

The rows are the specification's stability limits and the architecture's budgets that must hold at every
corner. Where the architecture asks for a device to stay saturated, the row asks for V_DS of at least V_DSAT
as the kit's BSIM4 model reports it. The headroom bench reads device parameters by instance name, so it
needs schematic netlists.

Results
-------

Every figure below is from one run of ``signoff run benches/crossings.toml -j 2``, which ends in SIGNOFF
FAIL with 27 of 29 rows met: the TIA pair's bandwidth budget at ff_high_rc_hot and the trimmed ground gain
from 100 MHz to 1 GHz (see below) are missed. The cells are simulated from their schematics with junction areas. The
post-amplifier's input pair was W = 96 um (nf = 16) in this run, and tia_pair has no estimated wire loads, because its
core is drawn and extracted in the main configuration. The other cells keep their estimated wire loads. A
figure with no limit is printed by the same bench and judged by no row.

The whole run was not repeated after the blocks were drawn. One bench was: ``signoff sim
benches/crossings.toml headroom --corner ss_low_rc_hot`` on the cells of a0f740a gives the post-amplifier's
tail 49.2 mV over V_DSAT on a '1' bit, against 52 mV below and the 50 mV budget, so that crossing
missed. The pair is now W = 100 um (nf = 16) and the loads 7.3 um long, and the same bench on those cells
gives 51.9 mV (doc/design_notes.rst, Tail squeezed again).

TIA pair
~~~~~~~~

The bench loads the pair with a post-amplifier. Its photodiode is a kit MIM like the dummy's, so that both
inputs carry equal capacitors at every corner, and both trim banks are at code 0 except where the trim's
step and range are counted against 10 fF more on the main input (10 MHz). Since the previous record the
bench's photodiode has become this MIM (13 % high with high passives) and the banks' off units add about
110 fF to each input. With both, the bandwidth at ff_high_rc_hot is 560 MHz (739 MHz before), under the
architecture's 650 MHz for the pair; the front end's own bandwidth rows are judged on the extracted core in
the main configuration. At ff with high passives the schematic's trim step is 6.1 to 6.2 fF a unit, above
the plan's 6 fF at cap high; the extracted core gives 5.64 fF at slow_cold, where tia_pair's trim_step row
judges it, and was not extracted at the crossings.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_1v71
     - ss_low_rc_cold
     - ss_low_rc_hot
     - ff_high_rc_cold
     - ff_high_rc_hot
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
   * - Main loop phase margin (deg)
     - ≥ 50
     - 81.7
     - 92.6
     - 82.9
     - 84.6
     - 86.7
     - 91.3
     - 85.3
     - 83.6
     - 88.4
     - 92.2
   * - Dummy loop phase margin (deg)
     - ≥ 50
     - 81.7
     - 92.6
     - 82.9
     - 84.6
     - 86.7
     - 91.3
     - 85.3
     - 83.6
     - 88.4
     - 92.2
   * - Transimpedance at 10 MHz (Ohm)
     - ≥ 1700
     - 2384
     - 1812
     - 1765
     - 1838
     - 2433
     - 2454
     - 2148
     - 2480
     - 1810
     - 1833
   * - Bandwidth (MHz)
     - ≥ 650
     - 826
     - 831
     - 1203
     - 1061
     - 746
     - 560
     - 892
     - 717
     - 1107
     - 865
   * - Drop across RD (V)
     - ≥ 0.7
     - 0.787
     - 0.893
     - 0.785
     - 0.820
     - 0.884
     - 0.899
     - 0.923
     - 0.826
     - 1.051
     - 1.056
   * - Injection range (uA)
     - ≥ 35
     - 47.5
     - 48.0
     - 52.2
     - 49.3
     - 46.6
     - 39.8
     - 48.0
     - 43.8
     - 51.1
     - 48.6
   * - Main minus dummy against VDD to 1 GHz (dB)
     -
     - -83.9
     - -85.5
     - -87.2
     - -84.5
     - -84.1
     - -83.3
     - -83.7
     - -81.6
     - -87.3
     - -85.8
   * - Trim step, one unit (fF)
     -
     - 5.94
     - 3.61
     - 3.44
     - 3.47
     - 6.10
     - 6.20
     - 4.65
     - 6.00
     - 3.55
     - 3.61
   * - Trim range, 31 units (fF)
     -
     - 171.3
     - 102.6
     - 95.7
     - 97.3
     - 177.2
     - 181.2
     - 132.8
     - 173.9
     - 99.7
     - 102.6

Post-amplifier
~~~~~~~~~~~~~~

The bench loads the post-amplifier with a copy of itself, so the bandwidth falls with the wider input pair.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_1v71
     - ss_low_rc_cold
     - ss_low_rc_hot
     - ff_high_rc_cold
     - ff_high_rc_hot
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
   * - Differential gain
     - ≥ 1.5
     - 4.40
     - 2.65
     - 3.50
     - 2.86
     - 3.87
     - 3.26
     - 3.47
     - 3.63
     - 3.20
     - 2.66
   * - Bandwidth (GHz)
     - ≥ 1.0
     - 1.31
     - 2.04
     - 1.79
     - 1.76
     - 1.65
     - 1.54
     - 1.59
     - 1.27
     - 2.15
     - 2.05
   * - Tail node at a 0.88 V input (V)
     -
     - 0.184
     - 0.359
     - 0.186
     - 0.242
     - 0.301
     - 0.353
     - 0.271
     - 0.239
     - 0.319
     - 0.372

Offset loop
~~~~~~~~~~~

The bench biases the OTA from an ideal current, so its transistor figures depend only on process, supply
and temperature. The unity-gain frequency also follows Cint, which moves with the capacitor corner.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_1v71
     - ss_low_rc_cold
     - ss_low_rc_hot
     - ff_high_rc_cold
     - ff_high_rc_hot
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
   * - Phase margin (deg)
     - ≥ 60
     - 82.2
     - 83.7
     - 82.7
     - 84.0
     - 81.6
     - 83.3
     - 83.1
     - 83.7
     - 82.2
     - 83.7
   * - OTA DC gain (dB)
     - ≥ 50
     - 64.9
     - 64.4
     - 64.9
     - 63.6
     - 65.6
     - 64.4
     - 65.3
     - 63.6
     - 66.5
     - 65.6
   * - DC loop gain (dB)
     - ≥ 46
     - 62.4
     - 61.9
     - 62.4
     - 61.2
     - 63.1
     - 61.9
     - 62.8
     - 61.2
     - 64.0
     - 63.1
   * - Unity-gain frequency (kHz)
     - 5 to 100
     - 26.2
     - 22.5
     - 33.2
     - 20.3
     - 29.0
     - 17.8
     - 23.4
     - 16.0
     - 37.2
     - 22.8
   * - OTA gm (uS)
     -
     - 3.17
     - 2.15
     - 3.17
     - 1.94
     - 3.51
     - 2.15
     - 2.52
     - 1.94
     - 3.54
     - 2.17

Bias
~~~~

IBIAS has two rows: 10 to 40 uA after either ramp, as in the locked start-up row, and the architecture's
budget of 14 to 28 uA after the slow ramp.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_1v71
     - ss_low_rc_cold
     - ss_low_rc_hot
     - ff_high_rc_cold
     - ff_high_rc_hot
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
   * - IBIAS, 1 us ramp (uA)
     - 10 to 40
     - 14.87
     - 26.47
     - 20.25
     - 27.06
     - 14.52
     - 19.57
     - 20.08
     - 20.02
     - 20.02
     - 26.68
   * - IBIAS, 1 ms ramp (uA)
     - 10 to 40 (budget 14 to 28)
     - 14.87
     - 26.47
     - 20.25
     - 27.06
     - 14.52
     - 19.57
     - 20.07
     - 20.02
     - 20.02
     - 26.68
   * - vref ripple (dB)
     - ≤ -35
     - -71.7
     - -70.8
     - -70.5
     - -70.0
     - -72.7
     - -73.0
     - -71.8
     - -72.2
     - -71.2
     - -71.2
   * - vbn ripple (dB)
     - ≤ -35
     - -44.9
     - -42.4
     - -42.9
     - -42.8
     - -44.4
     - -44.4
     - -43.6
     - -44.8
     - -42.5
     - -42.4
   * - vref (V)
     -
     - 1.288
     - 1.027
     - 1.311
     - 1.100
     - 1.216
     - 0.994
     - 1.143
     - 1.068
     - 1.239
     - 1.027
   * - Bias block current (uA)
     -
     - 52.5
     - 93.0
     - 71.7
     - 95.0
     - 51.5
     - 68.7
     - 70.4
     - 70.1
     - 70.5
     - 93.4

Front-end headroom
~~~~~~~~~~~~~~~~~~

The margins are V_DS over V_DSAT (V_SD over V_SDSAT for the pfet). The injection drain margin is that of
the device that carries the current at vctl - vref = +0.3 V and -0.3 V, the OTA margins are at the 25 uA
null, and the post-amplifier tail margin is the least of the three conditions below it.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_1v71
     - ss_low_rc_cold
     - ss_low_rc_hot
     - ff_high_rc_cold
     - ff_high_rc_hot
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
   * - Post-amplifier tail margin (V)
     - ≥ 0.05
     - 0.092
     - 0.111
     - 0.097
     - 0.052
     - 0.132
     - 0.112
     - 0.110
     - 0.054
     - 0.161
     - 0.138
   * - dark (V)
     -
     - 0.137
     - 0.146
     - 0.132
     - 0.088
     - 0.177
     - 0.158
     - 0.152
     - 0.101
     - 0.196
     - 0.173
   * - 25 uA average (V)
     -
     - 0.112
     - 0.128
     - 0.113
     - 0.069
     - 0.152
     - 0.134
     - 0.129
     - 0.076
     - 0.177
     - 0.155
   * - 50 uA '1' bit (V)
     -
     - 0.092
     - 0.111
     - 0.097
     - 0.052
     - 0.132
     - 0.112
     - 0.110
     - 0.054
     - 0.161
     - 0.138
   * - Tail current dark (mA)
     -
     - 0.696
     - 1.221
     - 0.950
     - 1.260
     - 0.656
     - 0.901
     - 0.929
     - 0.934
     - 0.906
     - 1.231
   * - Tail V_DS on the '1' bit (V)
     -
     - 0.175
     - 0.263
     - 0.191
     - 0.211
     - 0.211
     - 0.247
     - 0.226
     - 0.195
     - 0.250
     - 0.290
   * - Tail V_DSAT on the '1' bit (V)
     -
     - 0.083
     - 0.152
     - 0.094
     - 0.158
     - 0.079
     - 0.135
     - 0.117
     - 0.141
     - 0.089
     - 0.152
   * - Tail current on the '1' bit (mA)
     -
     - 0.682
     - 1.206
     - 0.936
     - 1.235
     - 0.645
     - 0.887
     - 0.915
     - 0.911
     - 0.896
     - 1.218
   * - Injection range (uA)
     - ≥ 35
     - 41.2
     - 56.6
     - 55.5
     - 58.4
     - 39.3
     - 42.4
     - 48.9
     - 43.9
     - 53.2
     - 56.6
   * - Injection tail (uA)
     -
     - 43.7
     - 72.6
     - 59.6
     - 76.5
     - 41.2
     - 53.5
     - 56.8
     - 56.5
     - 56.4
     - 72.7
   * - vref (V)
     -
     - 1.288
     - 1.026
     - 1.310
     - 1.100
     - 1.216
     - 0.994
     - 1.143
     - 1.068
     - 1.239
     - 1.027
   * - Injection drain margin (V)
     - ≥ 0
     - 0.114
     - 0.133
     - 0.113
     - 0.162
     - 0.063
     - 0.139
     - 0.137
     - 0.167
     - 0.072
     - 0.150
   * - OTA input pair margin (V)
     - ≥ 0
     - 0.402
     - 0.426
     - 0.405
     - 0.477
     - 0.349
     - 0.425
     - 0.442
     - 0.477
     - 0.411
     - 0.486
   * - OTA tail margin (V)
     - ≥ 0
     - 0.667
     - 0.626
     - 0.642
     - 0.595
     - 0.700
     - 0.661
     - 0.729
     - 0.630
     - 0.829
     - 0.777
   * - OTA output pfet margin (V)
     - ≥ 0
     - 0.172
     - 0.420
     - 0.180
     - 0.352
     - 0.236
     - 0.423
     - 0.401
     - 0.357
     - 0.425
     - 0.600
   * - OTA output nfet margin (V)
     - ≥ 0
     - 1.284
     - 0.916
     - 1.252
     - 0.975
     - 1.225
     - 0.945
     - 1.086
     - 1.005
     - 1.192
     - 0.915
   * - Bias core, least margin (V)
     -
     - 0.076
     - 0.100
     - 0.073
     - 0.096
     - 0.079
     - 0.105
     - 0.088
     - 0.101
     - 0.077
     - 0.100

Trimmed dummy
~~~~~~~~~~~~~

The trim bench finds the code as a bring-up would, at the corner's process and passives with 1.8 V and
27 C, then holds it at the corner's supply and temperature. Each cell is the worst of four cases: PDREF at
1.2 V and at VDD - 0.3 V, dark and at 25.2 uA. The table is written by ``python3 -m gustia.crossings_table``
from the run's ``spec/values.csv``.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_1v71
     - ss_low_rc_cold
     - ss_low_rc_hot
     - ff_high_rc_cold
     - ff_high_rc_hot
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
   * - trimmed_ground_gain (cpd=255f)
     - ≤ -30
     - -38.9
     - -49.7
     - -45.7
     - -46.2
     - -38.8
     - -46.7
     - -49.1
     - -36.8
     - -48.4
     - -49.6
   * - trimmed_ground_gain (cpd=300f)
     - ≤ -30
     - -40.6
     - -47.1
     - -42.2
     - -45.7
     - -37.7
     - -36.2
     - -59.3
     - -39.6
     - -51.9
     - -45.7
   * - trimmed_ground_gain (cpd=345f)
     - ≤ -30
     - -47.9
     - -42.9
     - -40.4
     - -39.7
     - -47.1
     - -46.2
     - -50.9
     - -47.0
     - -43.9
     - -41.0
   * - trimmed_ground_gain_1g (cpd=255f)
     - ≤ -20
     - -15.0
     - -33.5
     - -28.2
     - -31.2
     - -17.4
     - -28.4
     - -26.2
     - -21.9
     - -27.9
     - -33.8
   * - trimmed_ground_gain_1g (cpd=300f)
     - ≤ -20
     - -19.5
     - -33.0
     - -25.2
     - -32.6
     - -19.9
     - -27.0
     - -31.9
     - -25.8
     - -29.8
     - -32.5
   * - trimmed_ground_gain_1g (cpd=345f)
     - ≤ -20
     - -26.8
     - -29.4
     - -20.0
     - -25.8
     - -21.1
     - -30.6
     - -33.1
     - -31.1
     - -28.5
     - -28.0
   * - trimmed_supply_gain (cpd=255f)
     - ≤ -40
     - -43.6
     - -46.7
     - -42.5
     - -44.8
     - -45.1
     - -47.7
     - -45.8
     - -45.9
     - -45.4
     - -47.2
   * - trimmed_supply_gain (cpd=300f)
     - ≤ -40
     - -44.0
     - -46.7
     - -42.6
     - -44.9
     - -45.5
     - -47.9
     - -46.1
     - -46.3
     - -45.5
     - -47.2
   * - trimmed_supply_gain (cpd=345f)
     - ≤ -40
     - -44.2
     - -46.5
     - -42.6
     - -44.6
     - -45.8
     - -48.1
     - -46.2
     - -46.5
     - -45.3
     - -46.9
   * - trimmed_supply_gain_1g (cpd=255f)
     - ≤ -30
     - -35.8
     - -55.1
     - -48.3
     - -49.9
     - -41.6
     - -46.4
     - -44.7
     - -39.8
     - -50.1
     - -55.5
   * - trimmed_supply_gain_1g (cpd=300f)
     - ≤ -30
     - -39.9
     - -53.9
     - -41.1
     - -44.5
     - -40.0
     - -43.8
     - -48.9
     - -43.0
     - -47.3
     - -53.9
   * - trimmed_supply_gain_1g (cpd=345f)
     - ≤ -30
     - -45.9
     - -48.8
     - -37.2
     - -42.7
     - -43.4
     - -52.5
     - -47.4
     - -50.3
     - -44.2
     - -47.9
   * - trim_code_margin (cpd=255f)
     - ≥ 1
     - 16.0
     - 29.0
     - 29.0
     - 29.0
     - 17.0
     - 17.0
     - 21.0
     - 16.0
     - 29.0
     - 29.0
   * - trim_code_margin (cpd=300f)
     - ≥ 1
     - 24.0
     - 20.0
     - 20.0
     - 20.0
     - 24.0
     - 24.0
     - 31.0
     - 24.0
     - 20.0
     - 20.0
   * - trim_code_margin (cpd=345f)
     - ≥ 1
     - 30.0
     - 6.0
     - 4.0
     - 4.0
     - 30.0
     - 30.0
     - 21.0
     - 30.0
     - 6.0
     - 6.0

The trimmed ground gain from 100 MHz to 1 GHz is missed where the switches conduct least with a code found
warm and many units are switched in: at slow_cold and at ff_high_rc_cold, with 0.255 and 0.3 pF.
ss_low_rc_cold, the case that the review singled out, meets every row. The other trimmed rows hold at every
crossing.

Post-amplifier tail headroom
----------------------------

The first crossing run, with the post-amplifier's LVT pair at W = 48 um (nf = 8), missed this row. On a '1'
bit the tail (XM3) kept 13 mV over V_DSAT at ss_low_rc_hot and 17 mV at the locked slow_hot corner,
against the 50 mV that the architecture asks for. The tail's V_DSAT is that of the bias unit, which grows
with the unit's current and with the fall of mobility in a hot channel. The beta multiplier's current rises
with temperature and falls with resistance, so at ss_low_rc_hot IBIAS is 27.1 uA against 20.1 uA at tt,
and V_DSAT reaches 0.158 V against 0.117 V at tt. The tightest case is therefore slow transistors in a hot
die, not slow_cold as the architecture's headroom table expected.

The pair is now W = 96 um, L = 0.15 um (nf = 16). Its lower V_GS raises the tail node, which sits at the
TIA output less that V_GS. On the '1' bit at ss_low_rc_hot the tail now has 0.211 V of V_DS (0.171 V
before) against an unchanged 0.158 V of V_DSAT, so 52 mV are left. slow_hot leaves 54 mV. The row is met,
but with 2 mV to spare, and it is the closest pass of the run. The tail current falls 2.0 % from dark to
the '1' bit at ss_low_rc_hot (1.5 % at tt).

The wider pair doubles the post-amplifier's input capacitance. In the postamp bench the bandwidth fell from
3.06 to 1.59 GHz at tt and from 2.45 to 1.27 GHz at slow_hot, against the 1.0 GHz budget, while the gain
rose from 3.06 to 3.47 at tt. The front-end rows of the locked configuration were not run here.

Closest passes
--------------

These rows are met with little to spare:

- The post-amplifier tail keeps 52 mV over V_DSAT at ss_low_rc_hot and 54 mV at slow_hot, against 50 mV.
- IBIAS is 14.52 uA at ff_high_rc_cold against the budget's 14 uA, and 27.06 uA at ss_low_rc_hot against
  28 uA.
- The TIA pair's transimpedance is 1765 Ohm at ss_low_rc_cold against 1700 Ohm.
- The injection device that carries the current keeps 63 mV above V_DSAT at ff_high_rc_cold, and the pair
  steers 39.3 uA there with the bias block's 14.5 uA against a budget of 35 uA.

Two figures that no row judges fall outside the architecture's targets. The bias block draws 95.0 uA at
ss_low_rc_hot and 93.0 uA at fast_hot_1v71 against its 80 uA share of the current budget. vref falls to
0.994 V at ff_high_rc_hot, below the 1.027 V of the locked fast_hot corner and the architecture's target of
about 1.10 V. The injection tail still keeps 89 mV above V_DSAT at every corner, least at fast_hot_1v71
with vctl - vref = -0.3 V.

What the block benches hold fixed
---------------------------------

The block benches are quicker than the front end, and each holds some of its inputs where tt puts them:

- tia_pair, postamp and offset_loop take vbn from an ideal 20 uA, while the bias block gives 14.5 uA
  (ff_high_rc_cold) to 27.1 uA (ss_low_rc_hot).
- tia_pair holds vref at 1.15 V, while the bias block gives 0.994 V to 1.311 V. Its injection device is
  left 0.046 V of V_DS at ff_high_rc_hot, where the front end with its own vref keeps 0.139 V above
  V_DSAT. At slow corners the fixed vref errs the other way.
- postamp holds its input at 0.88 V, while the TIA outputs in the front end range from 0.72 to 0.91 V.
- offset_loop closes through a gain of -0.75, lower than the front end's, so its loop gain and unity-gain
  frequency are lower than in the front end.

The headroom bench was added for these reasons, and its rows judge the chained operating point.

What was not run
----------------

Only the four block benches, the headroom bench and the trim bench were run at the crossings. The other
front-end benches of the locked rows (ac, loop, psrr, offset, noise, power, prbs and startup) and the
mismatch samples were not run there. No figure here comes from an extracted layout, although tia_pair's core is extracted in the main
configuration.
