Design notes
============

Each entry is a failure met while the first cut was designed at tt, with its cause and the fix that is now in
the cells or benches. Figures come from ``signoff sim signoff/gustia.toml BENCH --corner CORNER`` runs of the
block benches in ``benches/blocks`` or of the front-end benches, on schematic transistors.

TIA pair
--------

Injection pair without headroom
   The first injection devices (W = 4 um, L = 0.5 um) needed 0.84 V of V_GS, because the body effect lifts
   their threshold to about 0.72 V. The tail node sat at 0.21 V, the tail gave 54 uA and 0.3 V of vctl - vref
   steered only 36 uA. Wider devices (W = 40 um) lift the sources to 0.43 V, and 3.05 kOhm of degeneration
   gives 0.19 mS, so 0.3 V now steers 48 of the 56.5 uA tail.

Transimpedance low at fast_cold
   With RF = 2.4 kOhm the TIA gave 1693 Ohm at fast_cold, because res_high_po is 15 % low at the low
   resistor corner. RF is now 2.56 kOhm (W = 1.41 um, L = 9.9 um), 2.17 kOhm of TIA transimpedance at tt and
   1.81 kOhm at fast_cold.

Injection noise above its share
   The injection pair adds about 62 nA instead of 40 nA. Reaching 40 nA needs about 0.1 mS, which steers
   under 35 uA with slow_cold's 40 uA tail. The steering range was kept; the front end's noise is 119 nA at
   tt, under the 150 nA stretch row.

Bias
----

Start-up deadlock
   The first cascode bias was a separate PMOS diode fed by an NMOS on the core gate. With the core off that
   gate sat near VDD, the kick pulled pgate to 0 V with the cascodes still off, and IBIAS stayed near 0 at
   every corner. The cascodes are now biased by the drop across a resistor in the core's own branches.

Start-up that never switched off
   The sense pull-down (W = 0.42 um, L = 20 um, gate on VDD) drew 2.7 uA and beat the 2.5 uA sense copy, so
   the kick device stayed on. Its gate moved to pcascode, which is high only while the core is off.

NaN at -40 C
   The L = 20 um pull-down drove ngspice to NaN in the zero-bias transient operating point at slow_cold.
   Two L = 8 um devices in series replace it.

IBIAS low at slow_cold
   A W = 5 um, L = 0.5 um sink on vbn lost 4.6 % to channel-length modulation, because the pfet load leaves
   it 0.44 V of V_DS against the diode's 0.76 V, and gave 13.5 uA. IBIAS now has its own L = 4 um mirror.

vref ripple of -42 dB
   XM2's drain followed VDD, so the core current moved about 8 %/V. NMOS cascodes biased by XR6 took the
   vref ripple to -72 dB in the block bench.

Cascodes squeezed the core at slow_cold
   XM2 was left 0.085 V of V_DS at slow_cold. The PMOS mirror was widened to lower V_SG and XR6 lengthened.

Flat vref
   A unit diode plus 47 kOhm stayed at 0.88 to 0.90 V over corners, because the PTAT I R term cancelled the
   fall of V_GS. Two stacked weak-inversion diodes now give 1.14 V at tt, 1.29 V at slow_cold and 1.03 V at
   fast_hot. The target of 1.10 V at fast_hot is missed by 73 mV, which only lowers the injection tail's
   headroom there.

Offset loop
-----------

Diode loads impossible at a 1.55 V input
   A pfet_01v8 needs 0.96 to 1.3 V of V_SG at 0.1 uA, so a diode load would put the pair's drains below
   their sources. A source follower from each drain drives the load gates, which lifts the drains 0.7 V.

Follower loops oscillated
   Each load and its follower form a local loop of two poles; the AC runs showed a margin, but a transient
   oscillated rail to rail. 0.53 pF of MIM from each drain to VDD stops it. The inner_loops bench breaks one
   follower loop at gatep by double injection and gives at least 54.4 deg of phase margin (fast_cold; 59.7 deg
   at tt), which the row follower_phase_margin holds at 50 deg (``signoff sim signoff/gustia.toml
   inner_loops`` at the five corners, schematic). An earlier note claimed step overshoot under 4 %, which no
   bench measured. The block bench also prints ``loadp_pp_mv`` from an idle transient to catch a relapse.

OTA gain short with one output device
   A single W = 2 um, L = 20 um output NMOS gave about 55 dB and 0.9 mV of systematic offset. Two narrow
   stacked devices give 65 dB.

Supply ripple at fast_cold
   The output mirror pole near 0.6 MHz stopped the two output currents from cancelling, and the ripple on
   vctl - vref reached -40 dB. Smaller mirror gates move the pole to about 1.5 MHz, for -47 dB or better.

Phase margin read at the wrong wire
   Broken between offset_loop.vctl and tia_pair.vctl, the loop read 44 deg at 92 kHz at tt. Cint's bottom
   plate is on vref, which also drives the injection pair, so the path through Cint and vref stayed closed
   during the measurement. That path is positive feedback on its own, and its right-half-plane pole gave the
   return ratio a phase lead from 10 Hz up. The OTA output now has its own pin (drive), strapped to vctl in
   the front end, and the loop bench breaks the loop between drive and vctl, where every path passes. The
   same circuit then reads 74 deg.

Loop unity above 50 kHz
   The block bench closes the loop with a stand-in gain of -0.75, but the front end's forward gain from
   vctl - vref to OUTP - OUTN is near -1.25, because the post-amplifier's gain is 3 rather than 1.8. The
   loop crossed unity at 54 kHz. Cint went from 9.1 pF to 12.7 pF (seven 30 um squares), for 39 kHz and
   78 deg at tt.

Post-amplifier
--------------

Tail in triode
   With W = 24 um LVT devices the pair's V_GS was 0.66 V, and the tail had 0.135 V of V_DS against 0.116 V
   of V_DSAT. W = 48 um lowers V_GS by 40 mV; with the TIA's 0.88 V output the tail has 0.24 V at tt and
   0.16 V at slow_cold.

Tail squeezed at ss and 85 C
   The crossing run (``make crossings``, headroom bench) found the tail only 13 mV over V_DSAT on a '1' bit
   at ss with low resistors at 85 C, and 17 mV at slow_hot, against the 50 mV budget. The squeeze is not at
   slow_cold as first assumed: the tail's V_DSAT is the bias unit's, and the unit's current rises with
   temperature and with low resistors (IBIAS 27 uA against 20 uA at tt) while hot mobility falls, so V_DSAT
   reaches 0.158 V. The pair is now W = 96 um (nf = 16), whose lower V_GS gives the tail its margin back.
   The post-amplifier's gain rose from 3.1 to 3.5 at tt and the front end's bandwidth at slow_hot fell
   from 799 to 694 MHz (ac bench, schematic tia_pair without wire loads).

Tail squeezed again
   With all four blocks drawn the crossing ss_low_rc_hot left the tail 49.2 mV over V_DSAT on a '1' bit,
   against the 50 mV budget (headroom bench on the schematics of a0f740a), because the bias unit carries
   1.26 mA of tail current there. Three attempts, each timed by ``signoff sim benches/crossings.toml
   headroom --corner ss_low_rc_hot`` and the post-amplifier's block bench at tt, slow_cold and fast_hot
   on its drawn and extracted layout: (1) the pair at W = 104 um (6.5 um fingers) gave 54.0 mV, but the
   block's bandwidth fell from 1.043 to 0.961 GHz at slow_cold, under its 1 GHz row, because the next
   stage's pair loads the output too; (2) W = 100 um gave 51.7 mV and 1.0005 GHz, met by half a megahertz;
   (3) W = 100 um with the load stripes 7.3 um long instead of 7.5 um (RL 487 Ohm) gives 51.9 mV and
   1.024 GHz, with the gain at fast_hot 2.57 against 2.63 and the front end's bandwidth at slow_hot
   550.1 against 550.7 MHz (ac bench, four blocks extracted). The third was kept, and the loads are now
   7 um long (RL 467 Ohm) to win back bandwidth for the extracted front end: at slow_hot 556.8 MHz, and
   479.0 MHz with all 31 trim units on IN, against 550.1 and 474.2 MHz at 7.3 um, with the transimpedance
   0.26 dB lower (ac bench at slow_hot, four blocks extracted); the block keeps 1.061 GHz at slow_cold and a
   gain of 2.50 at fast_hot (its own bench, tt, slow_cold and fast_hot).

Benches and measurements
------------------------

PWL with a repeated time
   The PRBS generator wrote the lead-in's end and the first edge's start at the same time, which a PWL
   refuses. A test of strictly rising times found it; the lead-in now ends where the first edge begins.

Noise run stored nothing
   ``.noise`` stores nothing while a save list is active. The noise bench has no save list.

Vectors across plots
   ngspice numbers its plots by the order of the analyses, so a vector from the AC plot was not found after
   ``setplot noise2``. The noise bench keeps the AC plot's name in a variable and reads the vector through it.

Gain of a controlled source in a loop
   ``alter @gpd[gain] = $microamps\u`` is read as a variable named ``microampsu``. The PRBS bench writes
   ``{$microamps}e-6``.

Front end
---------

Operating point reached only through gmin stepping
   Every operating point, tt included, converges only through ngspice's dynamic gmin stepping, so a bias
   loop or the start-up could in principle settle in a state that a real power-up never reaches. The
   opcheck bench compares the .op state with the state that a transient settles to 400 us after the
   supply ramps from 0 V in 1 us with every node starting at 0 V (uic), dark and at 25.2 uA. Run with
   ``make opcheck`` (``signoff sim signoff/gustia.toml opcheck`` at tt, slow_cold, slow_hot, fast_cold
   and fast_hot), the two states agree at every corner within 4 pA of IBIAS, 0.8 uV of vctl - vref and
   0.5 uV of OUTP and OUTN. IBIAS at 0.2 us, with the supply at 0.36 V, is 0.02 uA, so the transient does
   start from the off state. No figure comes from a false operating point, and no circuit change was made.

Ground bounce into the main input alone
   The dummy's 0.3 pF first returned to VSS while the photodiode returns to its bias on the board. With the
   chip's ground moving against the board, OUTP - OUTN followed the bounce at +1.9 dB at tt (psrr bench with
   PDREF strapped to the chip's ground, ``signoff sim signoff/gustia.toml psrr --corner tt``). The dummy's
   capacitor now returns to the pin PDREF, which the board ties to the photodiode's bias, and the same bench
   gives -60.9 dB.

Ground gain at the capacitor corners
   PDREF gives -60.9 dB of ground gain at tt, but -14.0 dB at slow_hot, -14.1 dB at slow_cold and -18.6 dB
   at both fast corners, against the project's -20 dB (``signoff sim signoff/gustia.toml psrr --corner
   NAME``). The kit's MIM is 13 % high or low at those corners while the photodiode stays at 0.3 pF, and the
   difference current sees the full transimpedance. Three attempts are recorded:

   1. PDREF, the MIM's bottom plate to the photodiode's bias: worst -14.0 dB (slow_hot).
   2. The plates reversed: unchanged at slow_hot and fast_hot (-14.0 and -18.7 dB), because the kit's MIM
      model carries no plate capacitance to the substrate. The plate order only matters after extraction.
   3. The MIM resized by hand to 0.300 pF at slow_hot (W = L = 11.37 um, a run only, not a design): -47.3 dB
      of ground gain and -47.2 dB of supply gain. This is what a dummy capacitance trimmed at bring-up would
      reach, and it shows that the capacitance difference is the whole cause.

   These attempts ran on the schematic before the post-amplifier's pair was widened. With the wider pair
   (gain 3.5 instead of 3.1) and the drawn core extracted, ``signoff run signoff/gustia.toml`` in
   ``.ci/run`` gives -12.8 dB at slow_hot, -13.0 dB at slow_cold, -17.6 dB at both fast corners and
   -52.7 dB at tt. A fixed MIM can't meet the row at every corner, so ground_gain stays in signoff/pending
   with its best figure. The fix is a trimmed dummy capacitance, which needs more pins and its own review.

Schematic slip no longer reaching the rows
   Once tia_pair was drawn, the planted fault rf_length_typo (RF typed with L = 0.99 um in the schematic)
   stopped moving the transimpedance, because every row now simulates the extracted layout, whose RF is
   right. The slip is a mismatch between schematic and layout, and tia_pair's lvs reports it (XRFP is
   L = 0.99 um in the schematic and 9.9 um in the layout). The fault now also stands in
   signoff/tia_pair.toml against lvs, and its entry against the transimpedance stays in gustia.toml as a
   listed miss.

Noise band short of 500 MHz
   The noise bench's sweep (100 points a decade from 1 kHz to 500 MHz) ended at 489.8 MHz, the last grid
   point under its stop, so input_noise integrated 2 % less band than it names (118.8 nA at tt, found while
   the noise budget plot was made). The sweep now stops at 502 MHz and ends on 501.2 MHz, and the noise bench
   gives 120.3 nA at tt (``signoff sim signoff/gustia.toml noise --corner tt``).

Trimmed dummy
-------------

Off capacitance that stepped with the sign of a microvolt
   With each switch's n-well on cref, as first planned, a code found at 27 C missed at 85 C: at slow_hot
   with 0.3 pF and PDREF at 1.41 V, code 7 gave -26.7 dB of ground gain to 100 MHz where PDREF at 1.2 V
   gave -39.9 dB, and stepping PDREF by 30 mV moved the figure by 6 dB either way (``signoff sim
   signoff/gustia.toml trim --corner slow_hot --schematic --at cpd=300f``, then the same deck by hand).
   An off unit's floating drain settles within microvolts of cref, on either side, and the kit's pfet
   model steps the off capacitance where its drain-source voltage changes sign: a unit driven through
   1 kH to hold its drain 10 uV below or above cref reads 3.80 or 3.46 fF at ss and 85 C, with the same
   step for equal drain and source areas. The n-well now sits on vddf, above cref, so the drain leaks up
   and settles 0.1 V to 0.6 V above cref at every temperature. The off unit then reads 3.66, 3.63 and
   3.53 fF at -40, 27 and 85 C, and the slow_hot case above gives -50.2 dB at both ends of PDREF.

Hand runs that disagreed with the bench
   The deck above, run by hand, gave -40.7 dB where the bench gave -26.7 dB, which first looked like a
   run-history effect. The hand run lacked the .spiceinit that signoff writes (``ngbehavior=hsa`` among
   others). Hand runs of a bench's deck now set ``SPICE_USERINIT_DIR`` to that run's ``spice`` folder.

Trimmed ground gain above 100 MHz
   With the n-well on vddf and vddf filtered to VSS, each off unit's drain junction sat on a node that
   follows the chip's ground, and each on unit's gate on VSS. The trimmed ground gain from 100 MHz to
   1 GHz was -13.9 dB at fast_cold with 0.345 pF (code -17) and -15.2 dB at slow_hot with 0.255 pF (code
   11), against -20 dB (trim bench at the five corners, schematic). It grew with the number of units
   switched in. Three attempts are recorded, each a trim run at the corners named:

   1. The gates' low level from VSS filtered onto cref (vlow, 17 kOhm and 0.83 pF), n-well still on vddf
      filtered to VSS: -13.9 dB at slow_hot with 0.255 pF and -14.4 dB at fast_hot with 0.345 pF
      (slow_hot, fast_hot, tt). No better, so the gates were not the main path.
   2. vddf's filter capacitor from VSS to cref, so that the n-well and the off gates follow cref, with
      vlow kept: met at every corner but slow_cold, where it gave -14.5 dB with 0.255 pF and -19.2 dB with
      0.3 pF (five corners). This is the design now.
   3. Other switch widths on the design of attempt 2: W = 20 um gave -16.6 dB at slow_cold with 0.255 pF,
      W = 28 um gave -18.4 dB but ran out of range at fast_cold with 0.345 pF (code -31), and W = 7 um gave
      -10.5 dB (slow_cold and fast_cold).

   The case that fails is PDREF at 1.2 V with 25 uA average, where the switch's on-resistance at ss and
   -40 C is 1.3 kOhm (0.4 kOhm with PDREF at 1.5 V), raised by the n-well's body bias, and 15 units are
   switched in on the main input. With the 1.7 um units the trim bench gives -15.0 dB (0.255 pF) and
   -19.6 dB (0.3 pF) at slow_cold and meets -20 dB everywhere else, so trimmed_ground_gain_1g stays in
   signoff/pending with its best figure.

   With the core drawn and extracted (signoff run in ``.ci/run``), slow_cold improves to -17.0 dB, but the
   fast corners with 0.345 pF, where 26 units sit on the dummy's input, fall to -17.3 dB (fast_cold) and
   -18.3 dB (fast_hot), from -27.9 and -29.2 dB on the schematic. A hand run of the same deck at fast_hot
   shows the extracted residue rising about 34 dB a decade from 100 to 316 MHz, in phase with a capacitance,
   where the schematic's rises 20 dB a decade; with no unit switched in and the photodiode set to the MIM's
   value, the extracted core gives -29.1 dB at 1 GHz against -38.6 dB. The extracted bottom plates carry
   2.5 fF each to cref and 1.8 fF to their neighbours, which the schematic does not have, but which parasitic
   makes the on units' capacitance fall above 100 MHz was not traced.

Trim step above 6 fF at cap high
   With 1.8 um units, the tia_pair block bench counted 6.5 fF a unit at slow_cold (cap high) against its
   10 fF yardstick on the main input, where the unit driven alone had read 5.67 fF; the difference was not
   traced further. The range at cap low was 114 fF. Units of 1.65, 1.7 and 1.75 um gave 5.3, 5.7 and
   6.1 fF at slow_cold and 90, 98 and 106 fF at fast_hot (``signoff sim signoff/gustia.toml tia_pair_tt
   --corner slow_cold,fast_hot --schematic``), so the units are now 1.7 um.

Power-down
----------

Start-up held off drew current
   The plan first held the start-up off in power-down by pulling pgate to VDD alone. pcascode then rises
   too, the start-up's sense pair conducts, and holding its sense node costs about 3 uA at tt against the
   1 uA row (design review finding 26, by hand calculation). A pfet gated by PD now sits in series with the
   kick device, so no path from VDD through the start-up is left with PD high.

IBIAS wake-up measured against the wrong level
   The first powerdown bench timed IBIAS against its own value at the end of the run, so a bias core that
   woke into another state, or not at all, read as settled at once. The bench now times it against the
   value before PD rose and prints 120 us, the whole window, when IBIAS is not back within 10 % of that
   value by the end of the run. The planted fault startup_pd_gate_inverted (the start-up's PD gate on the
   wrong polarity) then reads 120 us with IBIAS at 8.7 uA at tt, and fails ibias_wake.

Wake-up with light is slower
   Dark, the offset loop has only the chain's offsets to null after PD falls. With 25 or 39 uA of average
   photocurrent Cint must charge from the state that power-down leaves to the injection that nulls the
   average, so the output takes longer to come back within 5 mV (design review finding 32). The bench runs
   dark, at 25.2 uA and at 39 uA; the rows read the dark run, and the datasheet gives all three.

Supply current in power-down with the trim set
   The rows run at code 0. With TRIM at +-31 and PD high the trim decoder's gates leak, and the supply
   current at fast_hot was 316 nA against a few nA at code 0 (the powerdown bench with the code set in a
   copy of the deck, schematic), still under the 10 uA row. The datasheet gives it.

Drawn blocks
------------

Post-amplifier tail no longer a copy of the bias unit
   The first drawing of the post-amplifier split the tail into 12.5 um fingers, so the tail no longer
   mirrored the 5 um bias unit: 4.7 % more current and 2.3 mV less tail headroom. The tail is now 50
   fingers of 5 um in two rows of 25 under the pair, each finger a copy of the unit.

Narrow pair fingers cost headroom
   4 um fingers (nf = 24) fall into the kit's narrow-width bins and cost 3.4 mV of tail headroom at ss with
   low resistors at 85 C. The pair is drawn as 16 fingers of 6 um, as the schematic has it.

Drain li beside the sources
   Full-length li on the pair's drains, between the li of their two sources, put about 8 fF on each output.
   The drains are contacted over their upper 1.6 um only, which gains 2.6 % of the block's bandwidth at
   slow_cold. The 6 um fingers, contacted at one end, still add 1.23 kOhm of gate resistance a finger in
   the block's own extraction with wire resistance; the front end extracts capacitance only.

A capacitance-only extraction shows no offset
   With capacitance alone both halves of the post-amplifier extract as exact copies, so an offset row
   could never fail on the drawing. The post-amplifier's own configuration extracts wire resistance too,
   and its offset row (at most 0.2 mV at the input, a tenth of the pair's random 1 sigma) reads the
   source and tail wiring.

Bias block twice its planned area
   The first bias drawing placed its eleven 30 um filter MIMs as one array beside the devices, 169 by
   162 um. A MIM may not cover part of a device group (capm.10), so 30 um squares could not sit over the
   groups. The filter capacitors are now four plates, each over whole device groups, with the same
   capacitance on each net within 0.3 % at the capacitor corners, and the block is 129 by 104 um.
   layout/bias.py also asserts capm.10 on its own shapes while it draws, so that a plate moved over part of a
   group fails at once rather than in DRC.

A strap below metal3's minimum area
   IBIAS has a single rail, so its metal3 strap was 0.2 um2 (m3.6). Every port strap of the bias now runs
   to the block's lower edge and carries its label there.

Extracted vref ripple 10 dB above the schematic
   On the drawn bias the vref ripple rises from -73 to -62 dB at 100 kHz at tt (bias block bench). It is
   already higher on vref_raw, ahead of the 430 kOhm filter: 3.6 dB at 10 kHz and 7.8 dB at 100 kHz. vref_raw
   carries 81 fF of wiring, but removing its capacitance to VDD, pcascode, pgate, vref_cas and vbn_raw from a
   copy of the extracted netlist leaves the ripple unchanged, so the wiring is not the cause, and the cause is
   not found. The block stays more than 20 dB inside the -40 dB target, but at 25 uA near 360 kHz the ripple
   reaches the output through the injection pair and takes the trimmed supply gain from -43.5 to -41.3 dB
   at slow_cold (signoff/pending, budget_extracted_margins). With the bias alone from its schematic and the
   other blocks extracted, the trim bench gives -42.9 dB there, so the drawn bias costs 1.6 of the 2.2 dB.
   The cause is now found, by running the bias block bench's deck at tt on copies of the extracted netlist
   (the fingers merged) with groups of wiring capacitances removed. With no wiring capacitance at all vref
   carries -72.9 dB at 100 kHz, as the schematic's -73.1 dB; no single capacitance and no single net's
   capacitances bring it back (halving the list eight times left 0.5 dB at each step). Removing every
   capacitance of pgate and pcascode, the gates of the core's PMOS mirror and of its cascodes, takes
   vref_raw from -51.8 to -59.2 dB at 100 kHz (schematic -59.6 dB) and vref to -67.8 dB. These gates are
   held by about 1/gm of the core's diode, so a wiring capacitance from them to VSS or to a quiet net
   lets VDD move the mirrors' source-gate voltage and the copies carry that capacitive current into
   vref_raw: pgate has 43 fF to VSS and about 80 fF to other nets, pcascode 39 fF to VSS and about 75 fF
   to other nets. A capacitance from these gates to VDD does not help at 100 kHz, because 1/gm is far
   below its impedance there. The mend is in the drawing: these two gate nets shielded by VDD metal, or
   routed over the PMOS rows' n-well rather than over the substrate; see the next note. The remaining
   5 dB on vref are spread over the filter's stripe nodes.

Mirror gates shielded by VDD
   layout/bias.py now draws pgate and pcascode so that most of their wiring sees VDD. In the mirror each
   gate rail is li over the n-well, under a VDD metal2 shield that reaches over the gate stubs to the row,
   so that XC1's plate sees the shield rather than the gate. XM4c's drains land on the outer pgate rails,
   which leaves room for a pcascode rail beside each row. The pcascode rails of the core, the small NMOS and
   the resistor array are cut short, with XR2, XR6 and the start-up pair at the channel end, and in the
   channel pgate and pcascode take the tracks either side of VDD, over an n-well tied through the small
   PMOS. Their capacitance to VSS and quiet nets falls from 68 to 21 fF on pgate and from 105 to 60 fF on
   pcascode. On the bias block bench at tt vref_raw goes from -51.8 to -54.9 dB at 100 kHz against the
   schematic's -59.6 dB, and the worst vref ripple from -62.5 to -65.1 dB against -73.1 dB; every row of
   the block's bench stays met at tt, slow_cold and fast_hot, and the block keeps its size. The rest lies
   mostly inside the mirror, between the cascode gates and the copies' drain strips (pcascode to vbn_raw
   10.6 fF, to ncascode 8.7 fF): moving every remaining capacitance of pcascode to VDD in a copy of the
   extracted netlist gives only -58.0 dB, so routing alone can't reach the schematic's figure. In the
   front end the trimmed supply gain at slow_cold with 0.255 pF goes from -41.56 to -41.96 dB (trim bench,
   four blocks extracted); with the bias from its schematic it is -43.15 dB. The li rails put about
   1.6 kOhm in series with pgate's gates, which carry no DC current; the front end extracts capacitance
   only, so this resistance is not simulated.

The trimmed supply gain follows vbn, not vref
   The trimmed supply gain at 25 uA peaks near 400 kHz, and with the bias drawn it is -41.96 dB at
   slow_cold with 0.255 pF (trim bench, four blocks extracted). In copies of that deck an ideal 1 uF on
   vref leaves it at -42.03 dB, while 1 uF on vbn takes it to -45.6 dB, so the injection pair's tail, a
   vbn mirror that carries the steered average, is the path; vref's ripple is cancelled because vctl
   follows it through Cint. Above 100 kHz vbn's ripple is a floor of -54 dB (-58 dB with the bias from its
   schematic), the ratio of the capacitance from VDD-following nets onto vbn to vbn's 10.9 pF, so it is
   no longer filtered by XR3: doubling XR3 in a copy gives -42.43 dB. Removing the bias's wiring
   capacitances of vbn, of pgate and pcascode, or of the IBIAS branch (whose port follows VDD through
   its load) each recover 1.4 to 2.1 dB of that floor, and all of them 4 dB. An ideal capacitor from vbn
   to VSS added in a copy gives -42.81 dB with 5 pF, -43.41 dB with 11 pF and -44.04 dB with 22 pF.

Bias wake-up timed against the wrong level
   The bias block bench timed IBIAS's wake-up against its own value at the end of the run, as the front
   end's bench once did, and failed to measure at all when the core never came back. It now times the
   wake-up against IBIAS before PD rose and gives the whole window (40 us) when IBIAS is not back within
   10 % of that value by the end of the run.

Schematic slips no longer reached the front end
   Once the front end simulates the drawn blocks, a slip typed in a cell's schematic alone changes no
   row, and lvs catches it instead (as with rf_length_typo before). The three circuit faults of the bias
   and the offset loop (the start-up's kick gate on VDD, its power-down gate inverted, the OTA tail typed
   L = 2 um) are now slips made alike in the schematic and the layout script, so lvs passes and the front
   end's rows and the blocks' own rows catch them.

Simulation time
---------------

The PRBS transient at 5 ps steps
   The prbs bench took about 460 s a corner in CI, its step set by the 5 ps maximum. At a 20 ps step it
   took 48 s for the 10 uA pattern at tt (148 s at 5 ps) and gave the same eyes: 372.24 against 372.23 %
   at tt, and 402.55 and 439.39 % against 402.58 and 439.39 % at slow_cold (schematic postamp, offset_loop
   and bias). With all four blocks extracted the run is four times slower, because the extracted blocks
   list every finger as its own device (about 630 MOSFETs against 320), so the step is now 40 ps and the
   solver KLU: 218 s for both patterns at tt, with eyes of 370.35 and 353.51 % against 370.36 and 353.51 %
   at 20 ps (a copy of the CI run's deck).

DC sweeps under the kit's HSPICE compatibility
   The model bench's large-signal deck took 228 s at slow_cold and 60 s at tt. With ``ngbehavior=hsa``,
   which signoff's ngspice set-up carries for the kit, each DC sweep point of this netlist costs about a
   quarter of a second, and at slow_cold every point fell back to gmin stepping. A first fix raised the
   sweep's Newton limit; it was timed by running the deck without signoff's set-up, where the sweep is
   fast anyway, and it did not help under that set-up. The transfer curves are now 8 ms ramps in a
   transient, quasi-static for every node that they move: the model bench takes 23 s at slow_cold, and
   its figures moved by 0.2 % or less (loop unity 48.03 against 47.92 kHz).

Operating points of the trim search
   Every operating point of the trim deck fails its direct Newton attempt and then converges by gmin
   stepping. The deck now starts each with gmin stepping (``option noopiter``), which gives the same codes
   and figures 17 % faster under signoff's set-up. On the four extracted blocks a trim run takes 22 s
   alone, and KLU brings it to 18 s with the same figures to four digits. The prbs, powerdown, psrr,
   offset and startup decks use KLU too; the noise decks keep the default solver, because KLU breaks
   ``.noise``.

CI over its ten minutes
   With the four blocks extracted, ``.ci/run`` took 1368 s on a clean clone of 6f7fdec, and 845 s on
   a0f740a with KLU and the 40 ps PRBS step. The spec phase then needs about 3900 s of CPU, half of it in
   the trim bench's 105 runs; each run spends 10 of its 13 s in 32 operating points, about 330 Newton
   iterations each by gmin stepping. Neither a fixed gmin ladder (twice as slow) nor nodesets on vbn, vref
   and vctl (no faster) helped. The block configurations now run side by side before the front end's, and
   ``.ci/run`` took 788 s on a clean clone of 02560fe, still over the plan's ten minutes. With the fingers
   merged (next note) it took 326 s on a clean clone of 92b6d10 and 354 s on 3fb2bfa, with the front end's
   spec phase at 157 s and its faults at 124 s.

Every finger its own device
   The cause of the slow extracted runs is that Magic lists every finger as a device of its own: 532
   fingers in the four blocks, with 3418 circuit equations in the trim deck. Nodesets on the bias core,
   vbn, vref, vctl and the signal path, taken from the operating point at tt to six digits, let the
   trim deck's direct Newton attempt converge in about 33 iterations at tt (7.9 against 14.3 s), but
   rounded to 10 mV they did not, and at slow_hot 20 of the 32 operating points fell back to gmin
   stepping, which made the run slower (16.2 against 13.4 s); they were dropped. With capacitance alone
   the fingers of one transistor share their four nets, so ``gustia/fingers.py`` now writes each group
   as one device with nf fingers, the summed width and the summed drain and source geometry, and
   signoff/gustia.toml names these netlists as the cells' extraction (``make fingers``); the wiring
   capacitances are Magic's, unchanged. The 532 fingers become 165 devices and 1173 equations, and one
   trim deck at tt takes 4.4 s instead of 14.3 s with its figures within 0.01 dB; the ac bench at tt gives
   654.18 against 654.06 MHz (signoff sim of each bench at tt, by hand). The kit's mismatch is drawn per
   device with its sigma over the square root of the total W times L, so a merged device has the spread
   of its fingers together, as the schematic's device does.

More capacitance on vbn
   XC5, ten nfet_01v8_lvt fingers of 25.8 by 5.95 um with their gates on vbn and everything else on VSS,
   fills the substrate under XC4 and XC2 beside the core and adds 11.4 pF at slow_cold (11.2 pF at tt,
   from the gate's ac current at 400 kHz in a small deck on the kit's models) inside the block's outline.
   The LVT device stays in strong inversion at vbn's 0.71 to 0.77 V; the standard nfet gives a little less
   and falls off sooner below 0.7 V. The trimmed supply gain at slow_cold with 0.255 pF goes from -41.96
   to -43.22 dB and the trimmed ground gain from -40.40 to -42.03 dB (trim bench, four blocks extracted),
   and the bias block's worst vbn ripple from -43.8 to -48.9 dB at slow_cold and from -41.5 to -47.4 dB at
   fast_hot (its own bench). vbn now settles more slowly after PD falls: at slow_cold OUTP - OUTN is back
   within 5 mV 40.4 us after PD falls at 25.2 uA (31.8 us before) and 52.8 us at 39 uA (45.2 us), while
   IBIAS wakes in 5.07 us (powerdown bench at slow_cold). Magic wrote the lumped perimeter of XC5's VSS
   strips in a first drawing as 1.21768k, which gustia/fingers.py then refused as an unparsed value; it now
   reads SPICE's scale suffixes.
