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
