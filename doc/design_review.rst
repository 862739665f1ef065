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
