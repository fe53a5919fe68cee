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
       unity-gain frequency still falls 20 to 39 % within 150 mV of a rail (ugf_spread, listed).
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
     - CI log run time: the whole signoff run took 18 minutes on 8 cores, faults included.
   * - R7
     - The buffer's input kicks the hold node while it slews, and the shift is part of the held
       value.
     - minor
     - Counted in the held error budget. The function bench changes VIN at the rising CLK edge.
     - function, settle_fast, settle_slow (held value against the input, 10 mV threshold). The
       larger input pairs raise the kick: in the slow range, where the amplifier has hardly
       moved 10 ns after the step, the held value lands 10 to 15 mV off (settle_slow, listed).
   * - R8
     - Full-swing gates see 3.6 V at the ff corners, above the 3.3 V rating.
     - minor
     - Drivers, receivers and power-down switches use NMOS L of 0.6 um and PMOS L of 0.5 um.
     - SWSOA run at ff_cold. Result: not run yet.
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
