Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand calculation against the
specification and the locked limits. Each finding below has a failing case, its fix in the design, and the
bench or test that now covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A transient starts from the PWL's value at t = 0, not from a source's DC value. With the first bit as
       the start, the offset loop settles to 0 or 50 uA instead of the 25.2 uA average, leaves about 90 mV of
       offset, and recovers only a few percent in the 205 ns window, so the eye is near 11 %.
     - critical
     - The PWL holds the pattern's exact average (64/127 of Ipp) through a 5 ns lead-in before the first
       edge, and the post script prints the mean of OUTP - OUTN over the measured window.
     - prbs bench (prbs_eye_typical, prbs_eye, mean_mv); tests/test_prbs.py (lead-in with first bit 0 and 1);
       tests/test_eye.py (first bit 0 and 1, offset eye)
   * - 2
     - With the offset loop closed, the TIA loop gain is below unity at DC, rises through it near the offset
       loop's band and falls through it near 1 GHz. Reading the first crossing gives 100 to 255 degrees
       whatever the GHz margin.
     - major
     - Only crossings where abs(T) falls through unity are judged, the smallest margin is printed with its
       frequency, and a TIA loop with no falling crossing above 1 MHz prints ``tia_pm_deg = failed``.
     - loop bench; tests/test_loop.py (a loop that crosses twice, one that never crosses, two falling
       crossings in either order, a known loop through ngspice)
   * - 3
     - vref came unfiltered from the bias and vctl was held to VSS by Cint, so the injection pair turned
       supply ripple on vref into input current at near 0 dB and added 40 to 80 nA of noise.
     - major
     - Cint sits between vctl and vref, and vref and vbn are RC-filtered to VSS below 100 kHz.
     - psrr bench (supply_gain_db dark and at 25 uA, vref_ripple_db, vbn_ripple_db); noise bench
   * - 4
     - The noise budget did not add up: the post-amplifier at gm 1.44 mS and RL 1.25 kOhm gave 59 nA and the
       injection pair 51 nA, 120 to 132 nA in all against a 110 nA target.
     - major
     - 1 mA post-amplifier tail with RL near 500 Ohm, degenerated injection pair, filtered vref; the
       total is rebudgeted near 105 nA.
     - noise bench (input_noise, input_noise_stretch); power bench
   * - 5
     - A square-law beta multiplier spreads 0.55 to 1.75 times over corners, outside 10 to 40 uA, and the
       injection tail falls below its 35 uA range at slow_cold.
     - major
     - Weak-inversion beta multiplier (I = n U_T ln K / R), and tails sized at slow_cold's current.
     - startup bench at every corner (bias_startup); offset bench at 25 uA at every corner
   * - 6
     - A simple NMOS-input OTA keeps vctl above about 0.95 V, so little negative correction remains and the
       OTA is at the edge of triode at fast_cold.
     - major
     - OTA with a mirrored output stage that swings within 0.2 V of both rails; the offset bench prints
       vctl - vref.
     - offset bench (vctl_ref_mv); loop bench (offset_loop_phase_margin) at every corner
   * - 7
     - The offset loop's gm, Cint and DC gain were not budgeted; at 5 uA the OTA's gm needed 96 to 480 pF.
     - minor
     - OTA near 0.1 uA a side (gm 2 to 4 uS), Cint 8 to 16 pF, OTA DC gain of at least 50 dB at every corner.
     - ac bench (low_cutoff_khz); offset bench
   * - 8
     - The post-amplifier tail's headroom was quoted for a dark input; at 25 uA and on '1' bits its drain is
       near 0.24 V, so a tail sized at 0.25 V of V_DSAT is in triode.
     - minor
     - Tail V_DSAT of 0.12 V at tt with LVT input devices; headroom is checked at 25 uA average.
     - prbs bench at 50 uA peak to peak at every corner (prbs_eye)

Found in integration
--------------------

The review's method was applied again when the offset loop was first measured in the front end, because the
fix changes a port of offset_loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Broken between offset_loop.vctl and tia_pair.vctl, the offset loop read 44 deg at tt. Cint's bottom
       plate is on vref, which also drives the injection pair, so a second path from the OTA through Cint and
       vref stays closed at that break. That path alone is positive feedback, and its right-half-plane pole
       gives the return ratio a phase lead, so the figure is not the loop's margin.
     - major
     - The OTA output has its own pin, drive, strapped to vctl in the front end, and the loop bench breaks the
       offset loop between drive and vctl, where every path of the loop passes.
     - loop bench (offset_loop_phase_margin) at every corner

Review of the first cut
-----------------------

The landed front end was read cell by cell and bench by bench and run through decks that are not the
project's (other input networks, a moving ground, other patterns). The findings below were then reproduced
with the project's benches, which name the run in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The photodiode returns to its clean bias on the board and the dummy's MIM returned to the chip's VSS.
       With the chip's ground and VDD moving together against the board, OUTP - OUTN followed the bounce at
       +1.9 dB at tt (psrr bench with PDREF strapped to the chip's ground), about 40 dB worse than the VDD
       path.
     - major
     - The dummy's MIM returns to a new pin, PDREF, which the board ties to the photodiode's bias beside it.
       The psrr bench now gives -60.9 dB at tt. At the other corners the MIM no longer equals the photodiode,
       see finding 14.
     - psrr bench (ground_gain_db, dark and at 25 uA); the project's row ground_gain, at most -20 dB at every
       corner
   * - 11
     - The worst untrimmed offset was 3.41 mV of 30 seeds against 5 mV, and 30 seeds cannot show the tail.
     - minor
     - None needed. Of 300 seeds at tt the worst is 4.13 mV (seed 267, at 25 uA), with a mean of 0.26 mV and
       a sigma of 1.30 mV, so no seed crosses 5 mV.
     - ``make mismatch``, recorded in doc/mismatch.md
   * - 12
     - Every operating point is reached only through dynamic gmin stepping, so a bias loop or the start-up
       could settle in a state that the power-up transient does not reach.
     - minor
     - None needed. The .op state equals the state that a supply ramp from 0 V settles to, within 4 pA of
       IBIAS and 1 uV of vctl - vref, OUTP and OUTN, at every locked corner (doc/design_notes.rst).
     - ``make opcheck`` (opcheck bench at the five locked corners)
   * - 13
     - Capacitance on IN that the dummy does not carry (a pad and its ESD) lowers the bandwidth and unbalances
       the pair.
     - minor
     - Bandwidth kept at least 420 MHz at every corner with the core extracted; the datasheet shows bandwidth
       and supply gain against extra capacitance on IN.
     - the project's row bandwidth_budget (ac bench, every corner); the pad bench at slow_hot
       (doc/pad_capacitance.png in the datasheet: 679 MHz and -33.4 dB with nothing added, 533 MHz and
       -21.4 dB with 200 fF)

Review of the PDREF pin
-----------------------

The new pin changes the architecture, so it was reviewed in the same way as the plan: by a reviewer with only
the specification, the plan and a description of the change, working concrete cases at the worst corner with
a stand-in circuit built from the plan's figures and the kit's models. Its figures were then checked on the
front end with the psrr bench (``signoff sim signoff/gustia.toml psrr --corner NAME``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The MIM follows the kit's capacitor corner and the photodiode does not: 0.340 pF with cap high and
       0.263 pF with cap low against a fixed 0.3 pF. The front end's ground gain is -14.0 dB at slow_hot,
       -14.1 dB at slow_cold and -18.6 dB at both fast corners, against -20 dB (-12.8, -13.0 and -17.6 dB
       with the post-amplifier widened and the core extracted). The same difference sets the
       supply gain at slow_hot (-34.6 dB). With the MIM resized by hand to 0.300 pF at slow_hot, ground gain is
       -47.3 dB and supply gain -47.2 dB, so the difference of capacitance is the whole cause.
     - major
     - Not fixed in this release. A fixed on-chip MIM can't track an external part over the kit's +-13 %, so
       the dummy needs a capacitance trimmed at bring-up (MIM segments switched by board-strapped pins, which
       adds pins and another review). The row ground_gain stays pending with its best figure.
     - psrr bench at every corner (ground_gain); signoff/pending
   * - 15
     - A board that ties PDREF to VDD (both are 1.8 V) raises the supply gain to about -2 dB; PDREF on VSS or
       left open brings back the first cut's ground gain; a series resistor of 470 Ohm or more in PDREF gives
       worse than -20 dB at tt (stand-in figures).
     - minor
     - The pin table says to tie PDREF to the photodiode's cathode beside the photodiode, with no series part
       and never to VDD or VSS, and the bring-up checks it with a tone on the photodiode's bias.
     - README (pins, bring-up)
   * - 16
     - The cell's comment said that the MIM's bottom plate has 10 to 20 % of the MIM to the substrate. Magic's
       rules give about 4 fF for a 12 um plate over the substrate, 1.5 % of the MIM.
     - minor
     - The comment now gives the extracted figure for cref. The plate choice stands, because it keeps that
       capacitance off inn.
     - extraction of the drawn core (build/extracted/tia_pair.spice)

Review of the second and third releases
---------------------------------------

The landed front end (7e84cbb) was run from a clean clone and through decks that are not the project's, on
the extracted core: supply and ground gain swept to 1 GHz, a photodiode 10 % off, and 150 fF of pad on IN.
The figures in the last column are from the sign-off run in ``.ci/run`` on a clean clone of 4a25908 (core
extracted), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Rejection was judged only to 100 MHz, while a serializer's noise sits at 311 and 622 MHz. At slow_hot
       the supply gain reached -21.6 dB at 622 MHz and the ground gain from 100 MHz to 1 GHz -1.2 dB.
     - major
     - The dummy's capacitance is trimmed at bring-up (TRIM[5:0]), and the trim bench measures both gains
       from 100 MHz to 1 GHz. Trimmed, the supply gain to 1 GHz is -33.8 dB at worst (slow_cold, 0.255 pF)
       against -23.9 dB at code 0 (slow_hot, 0.3 pF). The trimmed ground gain to 1 GHz is missed at
       slow_cold, fast_cold and fast_hot (-17.0 dB at worst) and stays in signoff/pending with three
       recorded attempts.
     - trim bench: trimmed_supply_gain_1g, trimmed_ground_gain_1g (pending)
   * - 18
     - A real photodiode broke the ground row even at tt: 0.27 or 0.33 pF gave -16.9 and -17.2 dB.
     - major
     - The trim spans photodiodes of 0.255 to 0.345 pF at every capacitor corner, at least 5 steps from
       either end of the code. At tt the code 0 gives -13.9 dB (0.255 pF) and -14.2 dB (0.345 pF); trimmed,
       -48.3 and -42.6 dB, and -39.8 dB at worst over the corners (slow_hot, 0.255 pF).
     - trim bench at three photodiode values: trimmed_ground_gain, trim_code_margin
   * - 19
     - The drawn core's matching row could not fail: tz_match compared the two TIAs at 10 MHz, where the
       extraction gives both RFs and all M1 fingers the same size for any finger order.
     - major
     - tz_match is gone. The block bench now carries a kit MIM on both inputs and holds the main-minus-dummy
       response to VDD to -50 dB up to 1 GHz (-55.7 dB, slow_cold). The centroids bench reads the drawn GDS
       and holds the main and dummy centroids of M1, RD, RF, the injection pair and each trim bit within
       0.1 um (all 0 um; RF was split into two stripes a side to sit in common centroid). The planted fault
       m1_finger_swap moves the M1 centroids 0.29 um apart and fails centroid_m1, while lvs still passes.
     - ``signoff run signoff/tia_pair.toml``: supply_difference, centroid rows, fault m1_finger_swap
   * - 20
     - 150 fF from IN to VSS (a pad and its ESD, which the dummy does not carry) unbalanced the pair.
     - minor
     - The datasheet gives the trimmed figures with 150 fF to VSS: the trim can't take it up, because it
       changes the main TIA's response rather than the current it receives (tt: ground -24.0 dB, supply
       -25.1 dB; slow_hot: ground -20.0 dB, from 100 MHz to 1 GHz +5.1 dB). It tells the integrator to put
       the pad over a shield tied to PDREF, so that its capacitance counts like the photodiode's and the
       trim takes it up: with 60 fF that way every trimmed row holds at tt and slow_hot but the 1 GHz ground
       gain at tt with 0.3 pF (-19.7 dB).
     - ``make pad-trim`` (trim bench with cpad and cshield); datasheet, Capacitance on IN

Review of the trim plan
-----------------------

The last section of the plan (trim, power-down, every block drawn) was read by one reviewer with the
specification, the plan and the landed netlists, by hand calculation. Its trim findings and their cover
follow; findings 26 and 27 concern the power-down.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Input-side nfet switches would sit at threshold at slow_cold, so a code found at 27 C would leave
       -33 to -25 dB at 100 MHz there.
     - major
     - Each unit's bottom plate is switched to cref by a pfet_01v8, so no channel or gate touches an input.
       Its n-well sits on vddf rather than on cref, because an off switch's drain that floats at cref
       meets a step in the kit's off capacitance (doc/design_notes.rst). The switch is 1.3 kOhm at ss, -40 C
       and PDREF = 1.2 V. The code found at 27 C and held at slow_cold gives -40.5 dB of ground gain and
       -43.6 dB of supply gain to 100 MHz at worst, and every trimmed row holds at ss_low_rc_cold
       (``make crossings``, schematic).
     - trim bench at slow_cold; crossings at ss_low_rc_cold
   * - 24
     - Small MIM units spread twice as much as the dummy's MIM with the capacitor corner, so a bank sized at
       typical runs out of range at the fast corners.
     - major
     - 31 units of 1.73 um a side, sized at opposite corners: 95.4 fF of range at cap low (fast_hot) and
       5.64 fF a step at cap high (slow_cold), counted on the extracted core against 10 fF on the main
       input. The trim bench's code stays at least 5 steps from the end of the range.
     - ``signoff run signoff/tia_pair.toml``: trim_range, trim_step; trim bench: trim_code_margin
   * - 25
     - An on switch's channel on an input would couple its gate into that input alone, about -19 dB of
       supply gain for 20 fF.
     - major
     - No switch channel touches an input. Both gate levels come from filtered nodes that follow cref above
       a few MHz (vddf, VDD filtered onto cref, and vlow, VSS filtered onto cref), so ripple reaches neither
       a floating bottom plate nor an on switch's gate. The trimmed supply gain to 100 MHz is -43.6 dB at
       worst, and -43.0 dB over 30 mismatch samples at tt, each trimmed afresh.
     - trim bench: trimmed_supply_gain, trimmed_supply_gain_mismatch

Power-down and the loops not yet shown
--------------------------------------

Findings 21 and 22 are from the review of the second and third releases, findings 26 and 27 from the review
of the plan. The figures in the last column are from the sign-off run in ``.ci/run`` on a clean clone of
b4fa36e (core extracted, the other blocks as schematics).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The OTA's follower loops and the beta multiplier's loop had no bench, and a design note claimed step
       overshoot under 4 % with nothing measuring it.
     - minor
     - The inner_loops bench breaks one follower loop at gatep and the bias core's loop at pgate by double
       injection, in copies of the cells. Follower: 54.4 deg at worst (fast_cold), 59.7 deg at tt; bias
       loop: 103 deg at worst (fast_cold). The design note now quotes the bench instead of the overshoot.
     - inner_loops bench: follower_phase_margin, bias_loop_phase_margin (at least 50 deg, every corner)
   * - 22
     - The datasheet's "up to 39 uA" of average photocurrent had no run.
     - minor
     - The offset bench also runs at 39 uA at every corner: 0.89 mV of output offset at worst (slow_cold),
       against the 5 mV of the offset row. The datasheet quotes 39 uA with that figure.
     - offset bench: output_offset_max_average
   * - 35
     - At slow_cold, 39 uA of average photocurrent steers the injection pair fully. Some mismatch dies then
       exceed 5 mV of offset, and the trimmed supply gain misses -40 dB.
     - minor
     - The datasheet bounds both claims.
     - datasheet, read
   * - 26
     - Holding the start-up off in power-down by pgate alone lets its sense pair conduct, about 3 uA at tt.
     - major
     - A pfet gated by PD in series with the start-up's kick device. The supply current with PD high is
       1.08 nA at tt and 4.67 nA at worst (fast_hot).
     - powerdown bench: powerdown_current_typical, powerdown_current
   * - 27
     - Power-down would leave Cint's voltage to leakage, so that the loop wakes fully steered.
     - minor
     - vref and vctl are both pulled to VSS with PD high: the bench reads 0.004 to 0.014 mV of vctl - vref
       with PD high. The model's wake-up starts from the powered-down operating point (0.1 to 0.7 uV) and
       settles in 12.2 to 30.2 us, as from power-up; on transistors, OUTP - OUTN is back within 5 mV 24.8 us
       (25.2 uA) and 30.6 us (39 uA) after PD falls at tt, 45.2 us at worst (slow_cold, 39 uA).
     - powerdown bench (vctl_ref_pd_mv, offset_settle_*_us); model bench: model_wake_settling

Review of the power-down change
-------------------------------

Before it landed, the power-down change (cells, benches, rows and the planted fault, as a diff against
2f17663) was given to one reviewer with only the specification, the plan and the change. Each finding was
answered in the change and is covered by the run or file named. The figures in the last column are from the
sign-off run in ``.ci/run`` on a clean clone of b4fa36e unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The headers were in tia_pair's schematic but not in its drawing, so tia_pair's lvs would fail and the
       front end's rows would run on an extracted core without them.
     - major
     - The headers are drawn (layout/tia_pair.py, 2 x 24 gates beside the resistor array, mirror images).
     - ``signoff run signoff/tia_pair.toml``: drc and lvs passed
   * - 29
     - Some benches still instantiated the cells without the new PD port.
     - major
     - Every bench, block bench and model deck now ties PD low.
     - every bench runs in the sign-off; ngspice stops on a port count that does not match, which fails the
       bench's rows
   * - 30
     - New files of the change (the powerdown bench, the inner_loops bench and its test, the planted fault)
       were untracked and would not have landed with it.
     - major
     - They are in the commit of the change (30bb83e).
     - ``.ci/run`` on a clean clone
   * - 31
     - The bench timed IBIAS's wake-up against its own value at the end of the run, so a bias core that woke
       into another state, or not at all, would pass.
     - major
     - The bench times IBIAS against its value before PD rose and prints 120 us, the whole window, when IBIAS
       is not back within 10 % of it. IBIAS is back in 2.98 to 4.89 us at the five corners. The planted
       fault startup_pd_gate_inverted reads 120 us (IBIAS at 8.7 uA) and fails ibias_wake.
     - powerdown bench: ibias_wake; fault startup_pd_gate_inverted
   * - 32
     - The bench ran dark only, where the offset loop has little to do after PD falls; with light Cint must
       charge to the injection that nulls the average.
     - minor
     - The bench also runs at 25.2 uA and 39 uA, and the datasheet gives the three wake-up times at each
       corner: under 0.1 us dark, 17.6 to 34.3 us at 25.2 uA and 21.1 to 45.2 us at 39 uA.
     - powerdown bench (offset_settle_dark_us, offset_settle_25ua_us, offset_settle_39ua_us); datasheet,
       Power-down
   * - 33
     - PD has no pull in the front end, so a pin left floating leaves the front end's state to leakage and
       coupling.
     - minor
     - No pull was added. The pin tables of the README and the datasheet say that PD is static and must be
       driven from power-up, and the bring-up says to hold it low.
     - README and datasheet (pins, bring-up); no bench
   * - 34
     - A comment in the change gave a wrong value for Cint.
     - minor
     - The comment gives 12.7 pF, the cell's value.
     - cells/offset_loop.spice, read
