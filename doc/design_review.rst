Design review
=============

The plan was reviewed before design work, by reading and hand calculation, and fixed where the
review showed a fault. A second reading of the plan and the specification later added three cases
(S1 to S3). Each finding is kept here with the bench or run that covers it in this project.
Results name the run that gave them: "tt" is ``signoff sim signoff/leaf.toml BENCH --corner tt``
on the schematic, "CI" is the whole ``signoff run`` of the ``make test`` job.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - SFDR terms added as powers, with the switch checked only at ss_cold. Tracking and aperture
       add in phase, and Ron is highest at ss_hot.
     - serious
     - Timing and amplitude groups each summed as phasors, groups as powers, -65 dBc at every
       corner. The switch is checked at all five corners.
     - switch bench: hold-node SFDR 65.2 dB at ss_hot, 66 to 68 dB elsewhere. sfdr bench (CI):
       58.3 to 60.6 dB, missed and listed.
   * - R2
     - The half-size dummy cancels only for a fast turn-off. At 0.1 V and VDD-0.1 V one device
       conducts alone and the residual pedestal reaches 4 to 20 mV.
     - serious
     - Switch width and gate edge chosen together on the switch bench with the 100 ohm source,
       drivers placed at the switch. The 100 ohm source itself gives the hold side about two
       thirds of the charge, so the dummies are 0.69 and 0.65 of the main devices (listed as
       switch_dummy, since the specification names a half-size dummy).
     - switch bench: pedestal at most 4.85 mV (ff_cold), 0.7 to 1.2 mV off its line. function
       (CI): held error 1.7 to 5.1 mV, met.
   * - R3
     - Phase margin falls at the ends of the range (output device in triode) and in the slow
       range (output gm falls more than input gm).
     - serious
     - Output pole sized well above the unity-gain frequency, class-AB floor set by the ratio of
       the floating pair's overdrive to the output pair's, second Miller pair switched in by
       RANGE low.
     - stability (CI): phase margin at least 55.6 degrees fast and 75.1 slow, met. The
       unity-gain frequency still spreads 14 to 35 % (ugf_spread, listed): the NMOS pair alone
       at the full tail, and the output device in triode at a rail.
   * - R4
     - Offset budget ignored the row's statistic (mean plus 3 sigma of each sample's extreme).
     - serious
     - NMOS pair 18 um^2, PMOS pair 24 um^2, L of 1 um or more, folding mirrors at L = 2 um.
       The offset bench sweeps both ranges.
     - offset_high, offset_low (CI, 30 samples): -7.4 to 8.7 mV and -10.7 to 6.1 mV, met.
   * - R5
     - A settling error that compares VOUT only with itself passes an output that never moved.
     - serious
     - The settling figure is the distance to the sampled input whenever the held value is more
       than 10 mV from it (S3). The wakeup figure also takes the difference from the same step
       repeated in steady state.
     - tests/test_settle.py (flat output fails, wrongly held step fails). A slow tail of 5 mV and
       100 ns still reads 0.3 mV, which is a listed miss (see below).
   * - R6
     - CI CPU count left out the model, the faults and the layout checks.
     - minor
     - Faults aimed at the short function bench, offset as a .dc sweep.
     - CI log run time: the whole signoff run took 18 minutes on 8 cores, faults included. With the
       model bench at five corners, the clean-clone CI of commit 50e6c87 took 1706 s (28 minutes),
       while the model's long records ran beside it on four cores; that of commit 6b279bb, alone,
       1429 s.
   * - R7
     - The buffer's input kicks the hold node while it slews, and the shift is part of the held
       value.
     - minor
     - Counted in the held error budget. The function bench changes VIN at the rising CLK edge.
     - function, settle_fast, settle_slow (held value against the input, 10 mV threshold). The
       larger input pairs raise the kick: in the slow range, where the amplifier has hardly
       moved 10 ns after the step, the held value lands 10 to 15 mV off (settle_slow, listed).
       The model holds the kick as a table in the level and the follower's lag, from the whole
       circuit's ramps into the sampling edge at each corner (model bench, kick decks); the model
       row compares it with the transistors on the held-sample ramp, and ``doc/model.rst`` gives
       what it leaves out.
   * - R8
     - Full-swing gates see 3.6 V at the ff corners, above the 3.3 V rating.
     - minor
     - Drivers, receivers and power-down switches use NMOS L of 0.6 um and PMOS L of 0.5 um.
     - SWSOA run at ff_cold (``make swsoa``, schematic, commit d57bd85). Result: 120 devices over
       at least one limit. The worst gates are the slow-range Miller switches (Vgd 4.038 V at
       XMS1, Vgs 3.875 V at XMS4): in the fast range an output step drives their parked middle
       nodes beyond the rails through XCM3 and XCM4, which does not need a high supply, so they
       exceed the 3.3 V rating at 3.3 V too (the run covers ff_cold only). Not fixed; the
       datasheet's Safe operating area states it.
   * - R9
     - A listed parent would hide the drawn core.
     - minor
     - leaf_amp is the listed cell. leaf_input and leaf_output are its subcircuits, not listed.
     - signoff/leaf.toml cell list.
   * - R10
     - The unity-gain frequency dips between seven coarse stability levels.
     - minor
     - Stability every 50 mV over the whole input range.
     - stability bench.
   * - R11
     - Mesh legs smaller than a tail let a cascode cut off during a step.
     - minor
     - Legs of 200 uA against a 180 uA tail.
     - settle_fast.
   * - R12
     - The VIN pin dips while the gates switch.
     - minor
     - The function bench takes the sampled input from the generator behind the 100 ohm.
     - function.
   * - S1
     - The step between the NMOS and PMOS pairs' offsets at mid-supply makes a third harmonic
       that the sfdr bench, run without mismatch, never sees.
     - serious
     - The offset bench writes each sample's fast-range offset curve, and the static SFDR of a
       2.8 Vpp tone through it is held to 62 dB on every sample (project row sfdr_mismatch).
     - offset bench (CI, 30 samples): worst sample 62.9 dB, met.
   * - S2
     - Nothing turned the output pair off in power-down, and the power-down bench never left
       operation.
     - serious
     - EN reaches leaf_amp, which pulls the output PMOS gate to VDD, the output NMOS gate to VSS
       and every mirror gate to its rail. The powerdown bench starts active and lowers EN at
       100 ns.
     - powerdown (CI): 0.009 to 0.019 uA at 105 C.
   * - S3
     - A step held 20 mV wrong passed every settling row, since the input was looked at only
       above 50 mV.
     - serious
     - The threshold is the held row's 10 mV.
     - tests/test_settle.py (held value 20 mV off reads 20 mV).

Review 2
--------

A second review read the first cut's netlists and the waveforms of a clean-clone CI run at tt,
ss_hot and ff_hot. "Extracted" is the CI run of ``make test`` with the drawn core (commit 084e2a3),
"schematic" the ``signoff sim ... --schematic`` run named in the README (commit 430dc05).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 2.1
     - Hold-node kick: after a step the input devices on the hold node move gate charge onto it as
       the amplifier settles, 7 to 11 mV in the slow range, with odd harmonics in the sfdr record.
     - serious
     - The settle benches print the held error and the kick of every step, in both ranges. The
       long hold found two slow tails (cascode gate line BP3, steering reference REF), now fixed
       (design failure notes); the kick itself is not brought to the plan's 3 mV. Attempts on pair
       geometry, the NMOS tail and the Miller capacitors are in the design failure notes.
     - settle_fast and settle_slow (CI), schematic: largest kick 5.1 to 8.0 mV fast, 8.9 to
       14.5 mV slow; settle_slow 10.6 to 15.7 mV and sfdr 58.6 to 65.3 dB extracted, both
       pending.
   * - 2.2
     - The unity-gain frequency falls within 150 mV of a rail (output device in triode).
     - serious
     - Output devices two and three times wider at the same current, and twice the output
       current, did not help at the rails: at 105 C four thermal voltages exceed the 0.1 V the
       rail leaves. The stability bench's table then showed that the NMOS pair alone at the full
       tail sets the row at tt, ss_hot and ff_hot (23 to 35 % above mid-supply); NMOS source
       degeneration flattened that region only by lowering mid-supply. Not fixed.
     - stability (CI): ugf_spread 14.1 to 34.7 % extracted, pending.
   * - 2.3
     - Margins before drawing: settle_fast at most 1.1 mV, phase margin at least 60 degrees and
       the kick at most 3 mV, at every corner on the schematic.
     - serious
     - BP3 at 20 uA, REF with a second 11 kohm divider in the fast range, Miller capacitors at
       0.54 pF; the drawn core's loop tracks on Metal4 with room around them.
     - Schematic: settle_fast 0.37 to 0.59 mV, pm_fast 61.9 to 79.8 degrees, met. Extracted:
       settle_fast 0.44 to 0.80 mV, pm_fast 60.2 to 80.5. The kick target is missed (2.1).
   * - 2.4
     - signoff noted a transient operating-point fallback at some corners, which can leave the
       clock generator's latch undecided.
     - serious
     - Nodesets on the non-overlap latch in its tracking state in the rig, rshunt of 1e12 ohm
       in the options.
     - CI report (report.json of ``signoff run signoff/leaf.toml``): no transient fallback note
       at any corner of any bench, read by searching the report for it.
   * - 2.5
     - The stability bench broke the loop at INN behind 1 F, so OUT lost INN's gate load and the
       margin read high.
     - serious
     - Loop gain at OUT by Middlebrook's double injection, two AC runs in one deck, loop closed at
       DC.
     - Compared once on the first cut at ff_hot: 55.6 degrees with the INN break, 53.1 with
       double injection; the least margin moved from the NMOS region to 1.8 to 1.95 V.
   * - 2.6
     - The switch bench loaded the hold node with a linear 110 fF stand-in.
     - minor
     - The amplifier with its bias and the DAC load is the hold node's load; the bench runs at
       every corner.
     - Switch bench, schematic: pedestal 1.06 to 2.36 mV, hold-node SFDR 59.6 to 65.4 dB
       (Sampling switch).
   * - 2.7
     - The switch had 0.69 and 0.65 dummies, not the specification's half-size dummy.
     - serious
     - Three recorded attempts; the third (input-side capacitor, PHI aligned with PHIB) is in the
       design with half-size dummies.
     - function (CI): held 1.2 to 3.7 mV extracted; switch bench pedestal at most 2.36 mV.
   * - 2.8
     - A sample settled to its value at the next rising edge may still be moving.
     - serious
     - Each settle bench repeats its steps with a 1 us (fast) or 5 us (slow) hold and counts the
       larger error. The hold node's droop, a straight line fitted over the long hold's last 40 %,
       is taken out beyond the normal hold.
     - tests/test_settle.py (a 5 mV, 100 ns tail reads 3.35 mV, failing; a 7 mV, 300 ns tail in
       the slow range reads 1.85 mV beside a droop line; 0.45 mV/us of droop reads only its
       0.045 mV within the slow range's hold); on the circuit it found the BP3 and REF tails
       (settle_fast 3.80 mV at ss_hot before the fix, 0.79 mV extracted after).
   * - 2.9
     - Stray run logs were committed at the root.
     - minor
     - Removed.
     - ``git ls-files``.

Review 3
--------

One reviewer read the plan's second iteration of the amplifier before the work (L1 to L5), and a
review of the landed core, model and datasheet read a clean-clone CI run, the netlists, the
stability table and the settle waveforms (M1 to M6). "Extracted" is ``signoff run
signoff/leaf.toml`` on commit 7e97e60 (the second iteration drawn); "schematic" is ``signoff sim
signoff/leaf.toml BENCH --schematic`` on the design's netlists (Design failures, Amplifier, second
iteration).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - L1
     - No class-AB floor gives a large output gain at 0.1 V from a rail: there the output device's
       own gm/gds is at most about 15 in weak inversion and about 5 at an inversion coefficient
       of 1.
     - serious
     - Tried as the plan asks: lower rail current (300 uA legs) and output devices twice as wide.
       Both bring the rails within 9 to 26 %, but XMPO's gate then sits 0.5 to 0.6 V below VDD at
       ff_hot, the folding cascodes go into triode, and pm_fast falls to 50 to 56 degrees. Not
       taken; the output stage keeps its sizes.
     - stability (schematic, variants 4 and 6 of the failure notes): ugf_spread 9.0 to 25.8 %
       with pm_fast 49.6 to 56.1 degrees. Extracted design: ugf_spread 28.4 to 35.3 %, pending
       with the note of its bound.
   * - L2
     - More current does not raise the output pole, so a faster loop cannot shrink the lag.
     - serious
     - The loop stays near its speed (Miller capacitors 0.47 pF for the pairs' 0.35 mS); the
       kick is cut by shorter pairs and the shield.
     - stability (extracted): pm_fast 60.5 to 72.9 degrees. Slow kick 4.2 to 5.8 mV against 10.2
       to 15.3 mV before.
   * - L3
     - Degenerating the input devices alone opens a dip of 10 to 13 % at the hand-over.
     - serious
     - No degeneration: both pairs run nearer strong inversion (NMOS W/L 8, PMOS W/L 32), which
       flattens the three-times steering without resistors.
     - ``.dc`` sweep of the pairs' gm (schematic): gm sum -10.0 to +16.3 % of mid-supply over
       the five corners, within 12 % at tt and ff_hot only; the peak sits in the PMOS region
       (the PMOS pair, at W/L 32, is nearer weak inversion). Target missed at ss_cold, ss_hot and
       ff_cold.
   * - L4
     - The slow range has no knob on its 1.7 V lag, so its kick falls only with the pairs'
       charge.
     - serious
     - Pairs sized from the slow kick (PMOS L 0.8 um, NMOS 1.8 um); no slew boost was built, so
       no new device group went to a reviewer.
     - settle_slow (extracted): held error after every 2 V step 5.2 to 7.6 mV, under the 8 mV
       target; settle_slow 0.015 to 0.047 mV, met at every corner.
   * - L5
     - The parked slow-range Miller pair loaded X1 and Y1 in the fast range.
     - minor
     - The range switches XMS1 to XMS4 sit between the capacitors and X1/Y1; the capacitors hang
       on OUT and the idle middle nodes are parked at the rails.
     - stability (extracted): pm_fast 60.5 degrees at ff_hot with 0.47 pF Miller capacitors.
   * - M1
     - A better layout (the VSS shield) held back for a row on one draw.
     - serious
     - The shield is in the core; INP's tracks are shorter (spine 153 um, was 204).
     - Extraction: 0.71 fF from INP to TN and 0.80 fF to TP (9.2 and 7.8 fF before the shield).
       sfdr_mismatch on its merits: see the README and signoff/pending.
   * - M2
     - The input load is not stated, and the 100 ohm benches hide it.
     - serious
     - Input load record (``make input-load``) and a datasheet table of the source impedance each
       range needs.
     - Input load record (``make input-load`` at commit 0d131c5, schematic): 2.80 to 3.52 pF in
       track, 1.25 to 1.52 pF in hold; settle_fast holds up to 470 ohm, the held error up to
       2.2 kohm (fast) and 22 kohm (slow).
   * - M3
     - ``make main`` failed on a fresh clone (no GDS).
     - serious
     - ``make main`` builds the layout first, and .ci/run runs it on its clean clone.
     - .ci/run runs ``make main`` first on its clean clone.
   * - M4
     - Droop read as settling over the long hold.
     - serious
     - The long hold's final value is carried back along the droop line fitted over its last
       40 %, unless the two halves of that part disagree (a tail); the droop rate is a figure.
     - tests/test_settle.py; settle_slow at ff_hot reads 0.047 mV extracted with
       droop_mv_per_us 0.47.
   * - M5
     - The follower's noise is unexplained.
     - minor
     - Breakdown by device group from .noise (``make noise``).
     - Noise record (``make noise`` at commit 0d131c5, schematic): 427 to 479 uV rms fast and
       305 to 349 uV rms slow at tt, ss_hot and ff_hot, about half of it from the folding sources
       and bottom mirror; SNR at 10 bits 61.97 dB ideal, 60.9 to 61.1 dB with the follower and
       kT/C in the fast range.
   * - M6
     - Documents that do not match the run.
     - minor
     - README, pending, layout, switch, crossings and offset records corrected against the runs
       that they name; the datasheet's corners name their passives.
     - Read against the extracted run named above.

Review 4
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - D1
     - The datasheet claimed more than its runs: SOA figures, settle and wakeup coverage, IREF
       capacitance, changing RANGE.
     - serious
     - Claims narrowed to the runs.
     - Datasheet and README, read against the SWSOA record and the settle and wakeup decks.
