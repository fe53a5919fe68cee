Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that went
in. Figures are from ``signoff sim`` runs on the schematic at the corner named.

Device width convention
  The first amplifier netlist gave a tenth of the planned currents. Cause: the kit's ``w`` is the
  total width of all fingers, not the width of one. Fix: every ``w`` is the total width, and no
  finger is wider than 10 um.

PMOS cascodes in triode
  XM7 and XM8 sat at 60 mV of VSD at tt. Cause: the cascode bias diode (1u/8u) put VCP about
  2.4 V below VDD. Fix: a 1u/2.8u diode, which places X1 about 0.3 V above the output PMOS gate.

Floating current source off
  XM22 carried under 1 uA, which pushed node C into the PMOS cascode. Cause: node D sits one VGS
  of the long bottom mirror above VSS, 0.25 V above node B, so a gate shared with XM20 left XM22
  off. Fix: XM22 has its own diode stack (XM29, XM30) fed from BN4.

Phase margin with cascoded Miller compensation
  Phase margin was 43 to 56 degrees at ff_cold, and halving the output quiescent current lowered
  it further. Cause: a lightly damped pole pair at the cascode nodes. Fix: a rppd resistor of
  about 1.6 kohm in series with each Miller capacitor, with 0.45 pF capacitors.

Operating point with the switch open
  Benches whose CLK started low failed their operating point and fell back to a transient one.
  Cause: with the switch open the hold node has no DC path. Fix: every bench starts in tracking
  (CLK high), and the wakeup bench starts active and spends 1 us in power-down before enable.
  signoff still notes a transient fallback for the function, settle_fast, wakeup, sfdr and supply
  benches at some corners. Fix: ``rshunt=1e12`` in the configuration's options and nodesets on
  the non-overlap latch in its tracking state (bench/rig.spice); the CI run's report has no such
  note at any corner.

Operating point with the bias loop at zero
  Some mismatch samples of the offset sweep stopped with "trouble with node iref". Cause: the
  bench's ideal 10 uA source drives the IREF pin far off while the bias cascode lines, which IREF
  itself sets, are still at zero during gmin and source stepping. Fix: nodesets on IREF and the
  two cascode lines, and the offset bench holds only the bias and the amplifier, since the switch
  conducts at DC and the clock generator's latch only hurts the operating point.

Offset step between the input pairs
  The static SFDR through the offset curves of 30 mismatch samples was 57.4 dB at worst, with
  18 um^2 NMOS and 24 um^2 PMOS pairs. Cause: the PMOS pair's offset and the bottom mirror's
  mismatch divided by the PMOS pair's gm. Fix: 66 um^2 NMOS and 70 um^2 PMOS pairs with 1.5 times
  the gm, and 0.45 pF Miller capacitors to keep the unity-gain frequency (62.9 dB at worst).

Gate charge of the large input pairs (open)
  With the 66 and 70 um^2 pairs the held value after a 2 V step lands 10 to 15 mV off the input in
  the slow range, and the sfdr bench gives 58 to 61 dB. Cause: 10 ns after the step the pairs are
  far from balance, and their channel charge changes on the hold node as the amplifier settles.
  Three attempts were run and none went into the design, because each lost rows that the
  circuit meets now:

  * 26 um^2 NMOS and 36 um^2 PMOS pairs, 0.55 pF Miller capacitors and stack diodes at 1/25
    (output quiescent current about 110 uA): settle_slow met at every corner and sfdr 65.1 dB
    at tt, but sfdr 59.8 dB at ss_hot and 56.7 dB at ff_hot, settle_fast 11.6 mV at ff_hot and
    1.6 mV at tt, wakeup 1.42 mV at tt, and the static SFDR under mismatch 59.0 dB. At ff_hot the
    output gates sat 0.6 V from the rails, so the folding cascodes went into triode and the
    follower had -9.5 mV of systematic offset wherever the PMOS pair led.
  * The same with folding sources and cascodes twice as wide, 0.65 pF and 3.2 kohm: the ff_hot
    offset fell to -1.6 mV and sfdr reached 61.7 to 67.2 dB, but the compensation zero moved
    inside the loop at ss_cold (31 degrees, 158 MHz), so settle_fast missed there.
  * The same with 2.7 kohm: stable everywhere, settle_slow missed only at ff_hot (10.6 mV) and
    sfdr only at ss_hot (61.7 dB), but settle_fast missed at ff_cold (11.0 mV) and wakeup at
    ss_cold (2.3 mV).

  These runs are in the whole ``signoff run`` of each variant. The smaller pairs with wide
  folding devices are the most promising start for the next iteration.

Slow transient runs
  The function bench took 61 s at tt. Cause: a 50 ps print step also caps ngspice's largest time
  step. Fix: 0.5 ns print steps (1 ns in the slow range), 23 s at tt with the same figures.

Wakeup bench length
  The planted faults took 486 s of a clean-clone CI run, most of it bias_line_decoupling, which
  reruns the wakeup bench at every corner (148 to 187 s of CPU each). The bench waited until 5 us
  after enable for its steady-state sample, though every corner's held value was within 1 uV of
  it by 1.55 us. Fix: the steady-state sample 2.045 us after enable and a 3.11 us transient, which
  halves the bench; the figure was the same to four digits at every corner on the first core, and
  on the second iteration's drawn core the 5 us deck reads 0.1161 and 0.1556 mV at ss_cold and
  ff_hot, as the 2 us deck does (``signoff sim signoff/leaf.toml wakeup --corner ss_cold,ff_hot``
  with each deck). The fault still fails the row (1916 mV at tt).

Model bench at the end of the run
  signoff starts the command bench ``model`` after the decks, so it ends the spec check. With the
  kick fitted on ramps, each corner ran six transistor decks one after another (about 20 minutes
  per corner on a loaded machine, clean-clone CI of commit 39e80a5). Fix: the decks do not depend
  on each other and run side by side, one ngspice process each; at tt the bench printed the same
  figures (agree_mv 0.0421 mV) in 6.5 minutes (``signoff sim signoff/leaf.toml model --corner tt``).

CI time of the second iteration
  The clean-clone CI of commit 0b206f0 took 2998 s, over the 30 minutes. Cause: an estimated 18,000 s
  of CPU on 8 cores, nearly all of it in transistor runs whose largest time step was the print step
  (0.5 ns, 1 ns in the slow range): at one corner the sfdr bench took 11 minutes (ss_hot),
  the model bench 17 minutes of CPU (tt), and the stability bench 6 minutes (tt), which the
  core's configuration ran a second time. Each figure below is from one corner, before and after,
  by ``ngspice`` on the deck that ``signoff sim`` wrote or by ``signoff sim`` itself. Fix:

  - Largest time step 2 ns in the fast-range transients, 5 ns in the slow range: sfdr at ss_hot
    62.7171 to 62.7161 dB in 77 % of the time; settle_slow at tt 0.0169 to 0.0168 mV in 45 %;
    settle_fast at tt 0.4220 to 0.4384 mV; wakeup at tt 0.0793 to 0.0870 mV; function at tt
    1.4497 to 1.4495 mV; the model bench at tt agree_mv 0.0421 to 0.0419 mV in 13.2 minutes of
    CPU. In the fast range the time step is set by the clock edges (about 290 of the 370 points
    of each period fall within 5 ns of an edge), so the gain there is a quarter.
  - Three warm-up samples on the sfdr tone in place of ten: at ss_hot the figure is the same to
    0.001 dB.
  - The core's configuration runs the stability bench in the fast range alone, since pm_core is
    its fast-range phase margin: pm_core at tt 67.97 degrees, as before.
  - ``make main`` runs its two benches side by side.

  The clean-clone CI of commit 45f669a, with these, took 1840 s: the spec check 1465 s, of which
  the model bench, which signoff starts last, took the last 11 minutes (alone after the first
  five), and the faults
  252 s, most of it bias_line_decoupling running the wakeup bench at five corners two at a time.
  Fix:

  - The wakeup bench holds CLK high through the power-down until its first falling edge 45 ns
    after enable (the clock generator holds both phases off while EN is low, and at every corner
    the figure read the same as with the clock running, to 0.1 uV), and takes its steady-state
    sample 1.545 us after enable in place of 2.045 us (the same as 5.045 us to 0.1 uV at every
    corner).
  - The stability benches skip the direct Newton iteration of each operating point
    (``noopiter``), which failed at every level tried and took about a sixth of the iterations.
  - ``make main`` runs the function bench alone; ``make test`` runs every row.

  The clean-clone CI of commit eb14f07 took 1759 s: the spec check 1479 s and the faults 191 s.
  The spec check is bound by CPU (about 11,600 s of it on 8 cores, the two configurations side by
  side), and the faults ran two jobs each (signoff splits its 8 cores between the three faults).
  Fix:

  - KLU in place of the default sparse solver in every deck that runs no .noise (the whole
    circuit's rig and the stability benches' loop rig): 9 % less time on the function bench and
    12 % on the stability bench at tt, with the same figures.
  - ``signoff run -j 15`` for each configuration, so that each fault gets 5 jobs and the wakeup
    fault runs its five corners at once.

  The clean-clone CI of commit a5994c0 took 1570 s (26 minutes): the spec check 1409 s and the
  faults 81 s, every figure as in the run of commit eb14f07 to 0.2 uV or 0.003 dB. A second
  clean-clone run, of commit bb8e3d6 (documents only since a5994c0), took 1660 s (spec check 1525 s,
  faults 60 s): the time moves by several per cent from run to run, and the margin under the 30
  minutes is about a tenth.

  Not taken:

  - 64 samples with 7 cycles (1.094 MHz) would halve the sfdr bench, but read 62.15 dB at ss_hot
    against 62.72 dB with 13 cycles in 128, too near the limit for a change of tone.
  - The wakeup bench started from power-down at the operating point would be a third shorter,
    but at ss_hot its operating point fell back to a transient one, as under "Operating point
    with the switch open".
  - The stability bench's time is its operating points, one for each AC analysis: the follower's
    loop needs 500 to 750 Newton iterations of dynamic gmin stepping at each level on the
    extracted core (about 400 on the schematic), and nodesets from the mid-supply solution, or
    on the 59 nodes that do not move with the level, did not shorten it at other levels. 20 AC
    points a decade from 1 MHz in place of 50 from 100 kHz saved only 4 % of the bench and moved
    the unity-gain frequencies by up to 0.2 %.
  - trtol=20 moved settle_fast's largest kick at ff_cold by 0.11 mV.
  - A model time step of 160 ps in place of 20 ps for the slow kick's model run put the model's
    inputs at the sampling edges outside the bench's 0.1 mV tolerance of the ramps' levels, and
    the bench stopped.
  - Fewer kick levels in the model bench: at tt the kick at 1.2 V (108 mV of lag), one of the
    levels that would go, is 9 % off the interpolation between its neighbours.

Bias cascode compliance at ff_cold
  The sink current rose 3.5 % from 0.6 V to VDD at ff_cold with L = 0.6 um NMOS cascodes. Fix:
  cascodes at L = 1 um (3.0 %). L = 2 um gave 2.5 % for twice the gate load.

Bias zero-current state
  Taking the master's cascode gate from the range-switched chain would leave a stable state with
  no current (found on paper). Fix: VCN and VCP come from a fixed plain mirror of IREF.

Bias reference mirror error
  An uncascoded reference diode against cascoded outputs gave a 2 to 7 % mirror error (found on
  paper). Fix: a wide-swing cascode on the reference side too.

Half-size dummy with the 100 ohm source
  With half-size dummies and 0.13 ns gate edges the pedestal was -9.4 to +17.4 mV at tt, 2.5 mV off
  its line, and the hold-node SFDR 60.9 dB. Cause: the VIN pin dips through the 100 ohm while the
  gates fall, and the hold node follows it, so the hold side takes about two thirds of the charge.
  First fix: dummies of 0.69 and 0.65 of the main devices, which left the specification's
  half-size dummy unmet and 4.5 mV of pedestal at ff_cold. Three attempts at a half-size dummy
  followed (Sampling switch, half-size dummy attempts): a 1.35 pF input-side capacitor alone
  left a +3 mV hump wherever the PMOS conducts, because PHIB rose one stage after PHI fell and
  the NMOS charge left on the hold node flowed back to VIN through the PMOS; slower gate edges
  made the pedestal S-shaped (held 10.7 mV at ff_cold). Fix: half-size dummies with the input
  capacitor and a light first PHI stage, so that PHI falls as PHIB rises. Against the amplifier
  with fast REF recovery it brought settle_fast at ff_cold from 10.4 mV (a held error over
  10 mV at 0.1 V) to 0.44 mV and the held error at ff_cold from 5.1 to 1.9 mV (schematic,
  ``signoff sim signoff/leaf.toml settle_fast --corner ff_cold --schematic`` and ``function``);
  the CLK to PHI delay grows by about 0.2 ns.

Slow gate edges
  Gate edges of 0.5 to 1 ns, tried to reach a 50/50 charge split, gave 56 to 60 dB of hold-node
  SFDR at ss_hot from aperture error. Fix: 0.1 to 0.2 ns edges, with the dummy size correcting the
  split.

Narrow switch
  A 10u/20u switch (Ron peak 620 ohm at ss_hot) gave about 60 dB from tracking. Fix: 24u/48u.

Clock delay at ss_hot
  CLK to PHI took 1.16 ns at ss_hot. Fix: a wider track NAND pull-up, latch pull-down and
  predrivers (0.85 ns).

Aligned PHI and PHIB
  A NAND3 front stage that aligned PHIB with PHI gave a 3 mV pedestal step near 1.4 V and 63.8 dB
  at tt. Fix: PHIB lags PHI by one stage.

Smaller input-side capacitor (not taken)
  The 1.35 pF input-side capacitor makes the source see about 3.2 to 3.5 pF in track and 1.4 pF
  in hold at tt (Input load), more than the 2 pF DAC that LEAF isolates. Two smaller capacitors
  were tried against these marks: a pedestal within 4 mV anywhere and 0.5 mV off its line at
  every corner, and a held error (function) no larger than with 1.35 pF. The runs are
  ``signoff sim signoff/leaf.toml switch function --corner ss_hot,ff_cold,ff_hot --schematic``
  on commit 08a57d1 with only XCIN changed, and the same command on the committed switch beside
  them. Pedestal, largest (off its line), hold-node SFDR and held error:

  =========  =========  ================  =========  ===========
  Corner     XCIN       Pedestal          Hold SFDR  Held error
  =========  =========  ================  =========  ===========
  ss_hot     1.35 pF    1.41 (0.34) mV    59.6 dB    2.14 mV
  ss_hot     0.90 pF    1.99 (0.48) mV    59.6 dB    2.38 mV
  ss_hot     0.60 pF    3.25 (0.80) mV    59.5 dB    3.46 mV
  ff_cold    1.35 pF    1.85 (0.53) mV    65.4 dB    1.91 mV
  ff_cold    0.90 pF    5.02 (1.45) mV    64.6 dB    5.08 mV
  ff_cold    0.60 pF    8.37 (2.47) mV    61.0 dB    8.44 mV
  ff_hot     1.35 pF    2.36 (0.56) mV    63.7 dB    3.39 mV
  ff_hot     0.90 pF    4.17 (1.00) mV    63.6 dB    4.65 mV
  ff_hot     0.60 pF    7.03 (1.72) mV    61.7 dB    7.49 mV
  =========  =========  ================  =========  ===========

  Both fail at ff_cold and ff_hot, and the held error grows at all three corners. Cause: with less
  capacitance on VIN the source side's impedance during the gate edge rises again, and the hold
  side takes more than half of the channel charge, most where the PMOS conducts alone (at ff_cold
  the pedestal at VDD-0.1 V is 1.85, 5.02 and 8.37 mV, at 0.1 V 1.68, 0.08 and -1.40 mV). The
  switch keeps 1.35 pF, and the datasheet gives the source resistance that the larger load needs.
  The committed switch is itself 0.53 and 0.56 mV off its line at ff_cold and ff_hot.

settle_fast against the source resistance (closed by the second iteration)
  With 150 to 330 ohm behind VIN, settle_fast reads 10.6 to 11.6 mV at ss_hot, against 0.49 to
  0.50 mV at tt (schematic, ``make input-load`` at commit e05216d, Input load). Cause: after the
  step from 2.5 V to 0.5 V the held error is -9.64 mV at 100 ohm and grows with the source
  resistance to -11.25 mV at 330 ohm (kick -7.81 to -8.85 mV), past the 10 mV at which the settling
  measurement counts the held error as the error. At 470 ohm the tracking lag through the source,
  of the opposite sign, cancels part of the kick (-7.91 mV, settle_fast 0.54 mV), and from 680 ohm
  the lag itself is the error (24.8 mV). No fix at the time: settle_fast held at the
  specification's 100 ohm. With the second iteration's smaller kick, settle_fast holds up to
  470 ohm at tt and ss_hot, and 680 ohm gives 23.4 mV from the lag (``make input-load`` at commit
  0d131c5).

Noise totals per device
  On a test deck of one hv NMOS and one rhigh resistor, ngspice's integrated total of the NMOS
  alone (onoise_total_<device>) read 633 uV against 161 uV for the whole output. Cause: for the
  kit's compact-model devices the integrated total per device does not match the sum of that
  device's own generators (in the follower XMN1 reads 94.2 uV against 50.9 uV at tt, fast range),
  while the generators add up to onoise_total, and on the test deck each device's spectral
  density agrees with its generators. Fix: the breakdown sums each device's generators, and the record checks the sum
  against onoise_total and against its own integral of the spectrum.

Behavioural generator in a .dc sweep
  A B-source generator written in ``time`` made the switch bench's .dc sweep fail at the ss
  corners. Fix: a PWL staircase and a SIN source selected by alterparam.

Measurement defaults shared between kinds
  ``set_defaults(skip=10, count=128)`` on the sfdr parser, built from a shared parent, changed the
  defaults of every kind, so ``settle`` asked for 128 samples. Fix: each kind gets its own copy of
  the common options.

Comments in waveform files
  numpy's ``loadtxt`` treats ``#`` as a comment, so a garbled value such as ``1.0035e+0#`` read as
  a number. Fix: ``comments=None`` and a row-by-row check that names the bad line.

Slow tail from the cascode gate line
  With the long hold added to the settle benches, settle_fast read 3.80 mV at ss_hot (the normal
  hold had read 1.38 mV): the output was still 2 to 4 mV from its final value 40 ns after the edge
  and settled with a time constant of about 20 ns. Cause: during a step the folding nodes X1 and X2
  move together by about 0.1 V and kick the PMOS cascode gate line (BP3) by 165 mV through the
  cascodes' gates; the line, fed with 5 uA into a 1u/2.8u diode, came back in tens of ns, and the
  Miller capacitor on X1 alone turned the common-mode recovery into a differential error. The
  steering reference REF (82 kohm behind a few pF of steering gates) was kicked by 300 mV and
  came back with a time constant near 150 ns. Fix: the BP3 line at 20 uA with a diode four times
  as wide (same VSG), and the REF divider at 40 uA (41 kohm each). settle_fast at ss_hot
  0.50 mV with the line alone, 0.30 mV with both (schematic, ``signoff sim signoff/leaf.toml
  settle_fast --corner ss_hot``). Shorter steering devices (L 0.6 and 0.5 um) cut REF's kick too,
  but moved the pairs' handover to mid-supply and raised ugf_spread at tt from 26 to 63 %, so the
  steering devices kept their lengths. At tt the step that ends at 2.1 V, where the pairs hand
  over, still read 2.0 mV: REF, kicked by 195 mV, had come back only to 59 mV 40 ns after the
  edge. Fix: a second divider of 11 kohm resistors, switched in by RANGE and EN, so that REF has
  10 kohm behind it in the fast range (0.48 mV at tt; idd_fast 1.19 mA, idd_slow unchanged at
  0.17 mA, ``signoff sim signoff/leaf.toml supply --corner tt``).

Hold-node droop read as settling
  At 105 C the hold node leaks, and VOUT moves on a straight line through each hold: 0.457 and
  0.198 mV/us after the slow bench's steps to 0.1 V and 0.8 V at ff_hot. Compared with the long hold's final value, the settle benches' long hold read
  this line as settling: 2.04 and 0.87 mV in the slow range on steps settled within 0.1 mV, where
  the normal 500 ns hold moves by about 0.2 mV; in the fast range the line ran against the step to
  0.1 V, whose tail stood 0.72 mV off 40 ns after the edge, and the long hold read 0.29 mV.
  Cause: the long hold counted 1 or 5 us of droop in place of the normal hold's 50 or 500 ns.
  Fix: a straight line fitted over the long hold's last 40 % carries its final value back to the
  normal hold's end, and its rate is printed as droop_mv_per_us; where that part is bent by a tail
  still moving, the final value counts as it is. settle_fast at ff_hot 0.586 to 0.718 mV,
  settle_slow's long hold 2.04 to 0.013 mV (schematic, ``signoff sim signoff/leaf.toml settle_fast
  --corner ff_hot --schematic``, and the same for settle_slow).

Phase margin where the pairs hand over
  The loop gain measured at OUT by double injection gave pm_fast 53.1 degrees at ff_hot (the break
  at INN had read 55.6): the least margin sits at 1.8 to 1.95 V, where both pairs conduct and the
  common-mode current of the pairs reaches the output through the mirror, not in the NMOS region
  where the unity-gain frequency is highest. A smaller NMOS tail (28 um, 140 uA) gave 54.9 degrees
  and a Miller resistor of 2.1 kohm 55.6. Fix: Miller capacitors of 0.54 pF (19 um square): 61.5
  degrees at ff_hot, 70.3 at ff_cold, settle_fast 0.39 mV at ss_hot.

sfdr_mismatch met on one draw only
  The offset bench's 30 samples had given 62.9 dB at worst (0.9 dB of margin). The 300-sample run
  (Offset over 300 mismatch samples) then found 11 of 300 samples below 62 dB, the worst 58.3 dB (59.3 dB on the drawn core),
  and once the amplifier gained the five devices of the fast-range REF divider, the same 30 seeds
  drew other values and one sample read 60.9 dB; the divider's own mismatch is not the cause (its
  resistors at 16 times the area gave 60.96 dB). Cause: the step between the NMOS and PMOS pairs'
  offsets carries the folding current sources' mismatch divided by each pair's gm, and the NMOS
  pair's gm is about 24 % above the PMOS pair's, so the bottom mirror XM11/XM12 (80 um^2 each)
  does not cancel between the two regions. Attempts (schematic, ``signoff sim signoff/leaf.toml
  offset --corner tt --schematic`` and ``stability --corner ff_hot``): the bottom mirror at
  80u/4u, four times the area, 64.2 dB but pm_fast 45.8 degrees at ff_hot (its gates load the
  mirror node D); at 56u/2.8u, twice the area, 62.6 dB but pm_fast 55.3 (about 53 once drawn);
  28u/4u, the same gm at lower W/L, a systematic step of 15 mV (54.2 dB); the NMOS tail at
  28 um (140 uA, gm balanced), 62.8 dB and pm_fast 62.9, but the slower NMOS-region slewing
  raised the hold-node kick to 9 to 10.5 mV and settle_fast read held errors of 10.3 to 11.4 mV
  at tt, ss_hot and ff_hot. None went in. With the drawn core the 30 samples are drawn on the
  extracted devices and give 62.8 dB at worst (``signoff run signoff/leaf.toml`` in CI), so the
  row is met there; the schematic's 60.9 dB and the 300-sample run show that its margin rests on
  the draw, which the offset record over 300 samples states.

  Further attempts on the schematic's draw, which reads 60.9 dB (``signoff sim signoff/leaf.toml
  offset --corner tt --schematic``, with stability at ff_hot and settle_fast at ss_hot):

  * PMOS tail 25 % larger (XMP5 90u), for a PMOS gm closer to the NMOS pair's: 62.1 dB, pm_fast
    61.0 degrees, the fast kick smaller (held error 8.6 mV at ss_hot), but settle_slow 10.5 mV at
    ss_hot and 12.8 at tt, sfdr 0.2 to 0.4 dB lower and ugf_spread 37.4 % at ff_hot. With 39 %
    more (XMP5 100u): 62.6 dB, pm_fast 60.6 degrees.
  * PMOS input and steering pairs 24 % wider (XMP1 62u): 62.8 dB, but a held error of 10.3 mV
    after a 2 V step at ss_hot, so settle_fast reads 10.6 mV there.
  * Bottom mirror at L = 3 um (XM11, XM12 and the replica XM29): 63.2 dB, but pm_fast 56.3
    degrees at ff_hot and settle_fast 11.6 mV at ss_hot.

  On 100 schematic samples (``--samples 100``) 5 read below 62 dB (worst 60.7 dB), which gives
  each variant a fairer count than one draw of 30:

  * Top mirror at L = 4 um (XM5, XM6, XM5D): 5 of 100 as before, so its mismatch is not the cause.
  * Bottom mirror at L = 4 um: 34 of 100, as its systematic step grows.
  * PMOS input and steering pairs at L = 2.8 um: 19 of 100.
  * NMOS input and steering pairs at L = 4.4 um, twice the area and a gm nearer the PMOS pair's:
    none of 100 (worst 62.2 dB), and 63.98 dB on the 30, but the fast kick doubles (settle_fast
    12.7 to 20.2 mV at every corner, wakeup 20 mV at ss_hot) and ugf_spread reads 33 to 45 %. At
    L = 3.3 um: 1 of 100, settle_fast 12.7 mV at ss_hot.

  None went in. Holding the row on every draw needs the NMOS and PMOS pairs' gm equal at the full
  tail, or folding sources whose mismatch is degenerated, each with its own cost to the kick or
  the phase margin.

Unity-gain frequency across the input range (open)
  ugf_spread reads 14.1 to 34.7 % on the extracted core. The first reading blamed the rails
  alone. The fast-range table that the stability bench writes (``stability.txt``, CI run of commit
  0d130b6) shows two causes, in MHz against the mid-supply value:

  =======  ==========  ============  ============  ============  ============  =================
  Corner   mid-supply  0.1 V         PMOS region   NMOS region   VDD-0.1 V     worst
  =======  ==========  ============  ============  ============  ============  =================
  tt       58.9        49.3 (-16 %)  62.6 (+6 %)   72.4 (+23 %)  49.8 (-15 %)  +23.1 % at 2.65 V
  ss_cold  61.1        59.3 (-3 %)   68.9 (+13 %)  68.8 (+13 %)  54.2 (-11 %)  +14.1 % at 1.0 V
  ss_hot   43.6        32.1 (-26 %)  46.1 (+6 %)   56.3 (+29 %)  35.1 (-19 %)  +29.5 % at 2.3 V
  ff_cold  75.5        68.9 (-9 %)   82.2 (+9 %)   72.9 (-3 %)   55.8 (-26 %)  -26.1 % at 3.5 V
  ff_hot   50.7        34.2 (-33 %)  53.3 (+5 %)   68.4 (+35 %)  35.7 (-30 %)  +34.7 % at 2.75 V
  =======  ==========  ============  ============  ============  ============  =================

  The PMOS region is read at 0.7 V and the NMOS region at VDD-0.9 V.

  * Where the NMOS pair works alone it carries the whole tail, four times its mid-supply share.
    Three-times steering keeps gmn+gmp flat for pairs in strong inversion, where gm grows with
    the square root of the current. Our pairs work in moderate inversion (gm/ID near 9), and
    closer to weak inversion when hot, so the NMOS pair's gm at the full tail exceeds the two
    pairs' sum at mid-supply by 23 to 35 %. The PMOS region stays within 13 %. This sets the
    row at tt, ss_hot and ff_hot.
  * Within 0.1 V of a rail the output device carries 170 to 360 uA at 0.1 V of drain-source
    voltage, in triode. At ff_hot and 0.1 V (schematic, ``op``) XMNO has gm 1.11 mS against gds
    0.96 mS and XMPO gm 1.54 mS, so the output stage gains about 2.7 and the Miller loop loses a
    quarter of its unity-gain frequency. At 3.5 V the gain is about 1.7. This sets the row at
    ff_cold and nearly equals the first cause at ff_hot.

  Attempts (``signoff sim signoff/leaf.toml stability --corner C --schematic`` on copies of the
  project, 0.54 pF Miller capacitors):

  * Output devices twice as wide at the same quiescent current (XMPO 400u, XMNO 140u, the
    class-AB references scaled with them): 34.8 % at ff_hot, with 32.3 MHz at 0.1 V against 46.0
    at mid-supply. Three times as wide: 36.5 %. An earlier attempt with wider outputs at a
    lower current gained 13 % at the rails but lost the phase margin. At 105 C four thermal
    voltages are 0.13 V, above the 0.1 V that the rail leaves.
  * Twice the output quiescent current (XM25 2u, XM27 0.665u): pm_fast 73.5 degrees at ff_hot,
    but 45.5 %, since the rail current rose with it and 0.1 V fell to 30.1 MHz.
  * Source degeneration of the NMOS pair, rppd of 584 ohm (w=1u l=2u) in each source: the NMOS
    region falls to the PMOS region's level at ff_hot (51.6 against 52.1 MHz), but the mid-supply
    value falls with it, a dip of 40.5 MHz opens at 2.1 V where the steering hands over, and the
    rails stay, so 43.7 % at ff_hot and 33.7 % at tt. With 1156 ohm, 50.7 % and 42.4 %.

  None went in. Closing the row needs both a flat gm sum in moderate inversion and an output
  stage that keeps its gain at 0.1 V from a rail, which with these output devices means weak
  inversion at 170 to 360 uA and a lower output pole than the phase margin at ff_hot (60.2
  degrees, extracted) leaves room for.

Hold-node kick, measured by parts (open)
  A 0 V source in series with the gates of XMN1 and XMP1, in copies of the settle decks at tt
  (plain ngspice), integrated from 0.5 ns after the sampling edge to the next rising edge, step
  minus static, accounts for 90 to 95 % of the kick. The overlap part is the model's cgsol and
  cgdol times the terminal's travel; the inversion part is the rest. Fast range (lag at the edge
  0.05 to 0.15 V): inversion charge of the device that conducts, 3.0 to 5.1 mV, overlap under
  0.45 mV per device (TN and TP move about 0.05 V). Slow range (lag 1.0 to 1.76 V, both pairs fully
  switched): inversion 5 to 7.5 mV, overlap of the device that is off 2.2 to 3.5 mV while its tail
  travels 0.45 to 0.72 V (TP 1.64 to 2.36 V on the 0.1 to 1.2 V step). Three attempts on the pair
  geometry and the compensation (``signoff sim signoff/leaf.toml BENCH --corner C``, schematic):

  * NMOS pair 60u/1.1u, PMOS 100u/0.7u, 0.54 pF: fast kick 0.3 to 1.75 mV at tt, slow 3.6 to
    9.8 mV, but pm_fast 48.8 degrees at ff_hot; at 0.69 pF the margin came back (62.3) and the
    fast kick too (4.9 to 5.8 mV), since the lag at the edge grew from 0.03 to 0.22 V.
  * NMOS 45u/1.5u, PMOS 100u/0.7u, 0.58 pF: sfdr 65.4 dB at tt and 67.8 at ff_hot, sfdr_mismatch
    63.2 dB, but pm_fast 38.0 degrees at ss_cold and 46.2 at ff_cold, and settle_fast 11.2 mV at
    ff_hot (12.3 mV kick while still slewing at the edge).
  * NMOS 45u/1.5u (steering 135u), PMOS 70u/0.7u (steering 210u), 0.56 pF, Miller resistors
    1.25 kohm (1.6 kohm put the zero inside the loop: 29 degrees at ff_cold with wcs passives):
    fast kick at most 3.1 mV at tt and 7.7 mV at ff_hot, slow up to 10.2 mV; settle_slow 0.09 mV
    at tt and 11.4 mV at ff_hot; sfdr 65.9 dB at tt and 67.2 at ff_hot; sfdr_mismatch 65.2 dB;
    settle_fast 0.12 to 0.34 mV, held at most 4.8 mV, idd within limits; but pm_fast 56.6 degrees
    at ff_hot on the schematic, where the drawn core costs about 1.7 degrees (61.9 against 60.2
    today), and ugf_spread 37 % at tt and 58 % at ss_cold, since the short PMOS pair puts the
    PMOS region near 155 MHz at ss_cold. Not taken into the design, because pm_fast would fall
    below 55 degrees on the extracted core. It is the start for the next iteration, with the
    compensation reworked for the higher PMOS gm.

Kick across the input range on the sfdr bench (open)
  The sfdr bench at ss_hot (schematic, a copy of its deck that also saves the hold node) gives
  58.7 dB. After offset, gain and a term in the input's slope are fitted out of the held error,
  2 to 4 mV remain with the sign of the slope: the kick is larger where the PMOS pair works alone
  (0.2 to 1.0 V) and smaller where the pairs hand over (1.2 to 1.8 V). The hold node 45 ns after
  the edge shows the same pattern as VOUT (1.34 and 1.43 mV rms), so it is the hold node's charge,
  not the output stage. Attempts (``signoff sim signoff/leaf.toml sfdr settle_fast --corner C
  --schematic``), with the fast range's REF divider stiffer, since the steering gates kick REF
  when the hold node jumps at the start of each track phase:

  * XR3 and XR4 at a third of their resistance (450 uA): sfdr 64.5, 63.4, 59.5 and 60.1 dB at
    tt, ss_cold, ss_hot and ff_hot (62.8, 61.6, 58.7 and 59.7 before). With the range switches
    three times as wide too, 64.6, 63.5, 59.5, 67.9 and 60.2 dB at tt, ss_cold, ss_hot, ff_cold
    and ff_hot, and idd_fast 1.49 mA.
  * At half their resistance: 62.9 dB at ss_cold and 59.2 at ss_hot. At 1/4.5 and 1/6 of it
    (run at ss_hot and ff_hot only): 59.6 and 59.7 dB at ss_hot, 60.3 at ff_hot.

  A third and a half close ss_cold, but the fast kick grows by 0.2 to 0.3 mV, and at ss_hot the
  held error after a 2 V step in the fast range, 9.64 mV today, passes the 10 mV at which the
  settling measurement counts it (settle_fast 10.2 mV at ss_hot). None went in. settle_fast at
  ss_hot holds with 0.4 mV (schematic) to 0.6 mV (extracted) between its largest held error and
  that threshold.

Hold-node tracks beside the pairs' tails (open)
  On the drawn core settle_slow reads 10.6 to 15.7 mV, against 0.04 to 15.0 on the schematic. In
  each input row the INP gate track runs 0.4 um from the tail's track (TN in the NMOS row, TP in
  the PMOS row) along the whole row, and extraction gives 9.2 fF from INP to TN and 7.8 fF to TP.
  In the slow range TP travels 0.45 to 0.72 V and TN up to 0.5 V between the sampling edge and
  balance, so these couplings add to the kick. A copy of the extracted netlist with every INP
  coupling to TN, TP, INN, X1, Y1 and REF moved to VSS (plain ngspice on the settle_slow deck of
  the CI run of commit 0d130b6) read 10.3, 0.28 and 12.5 mV at tt, ss_hot and ff_hot, against
  12.2, 11.1 and 15.7.

  A VSS track between INP's track and the tail's in both rows (the layout script's channel lists,
  with a pinless supply track drawn along the row) left 1.3 fF to TN and 1.8 fF to TP, kept DRC,
  LVS and pm_core (60.15 degrees at ff_hot), and gave settle_slow 11.3, 0.65, 0.28, 13.5 and
  13.4 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff run signoff/leaf.toml --release``
  on a clean clone of commit 2e59c6e), met at ss_cold and ss_hot, with sfdr within 0.3 dB. It is
  not in the drawn core yet. With it the extractor numbers the devices in another order, so the
  30 mismatch samples are drawn anew, and 2 of the new 30 read 60.9 and 60.7 dB on sfdr_mismatch,
  a row met on the draw of the present core. The offset record over 300 samples had already shown
  that row to rest on the draw (11 of 300 below 62 dB). The shield goes in once sfdr_mismatch holds
  with margin (sfdr_mismatch met on one draw only).

  The second iteration's core has the shield. With its smaller pairs, extraction gives 0.71 fF
  from INP to TN and 0.80 fF to TP (``signoff extract signoff/leaf_amp.toml`` on commit 21ee316);
  its settle_slow and sfdr_mismatch figures are in the README.

Amplifier, second iteration
---------------------------

The open rows (settle_slow, sfdr, ugf_spread) and sfdr_mismatch were worked together in this
iteration, on the schematic, one bench at a corner (``signoff sim signoff/leaf.toml BENCH --corner
C --schematic`` on copies of the project; a ``.dc`` sweep of the follower with the pairs' gm, the
output devices' currents and the static offset, and an ``op`` listing, as design aids). Each
variant below is whole: every knob that it names is set together.

Variant 1: pairs sized from the slow kick, gm balanced at the full tail
  NMOS pairs 10u/2.6u (26 um^2, W/L 3.85), PMOS 24u/1.5u (36 um^2), steering three times each;
  Miller capacitors 0.35 pF (15.3 um) for the pairs' lower gm; slow-range pair 0.2 pF with its
  range switches moved to X1 and Y1. The two pairs' gm at the full tail came within 5 % of each
  other at every corner (0.95 to 1.00) and the gm sum within -11.1 to +11.3 % of mid-supply. The
  fast kick fell from 7.8 to 2.8 mV at ss_hot. But settle_slow read 11.45 mV at ff_hot (the step
  from 0.1 to 1.5 V, kick 11.1 mV), sfdr 59.3 dB at ss_hot and 58.2 dB at ff_hot, and ugf_spread
  25 to 47 %. Cause of the sfdr miss at ff_hot: a systematic offset step of 8.1 mV between the
  PMOS and NMOS regions (``.dc`` sweep). At ff_hot the output PMOS gate sits only 0.63 V below VDD,
  so with the folding source's 0.37 V VDSAT the cascodes XM7 and XM8 had 0.12 V and 0.09 V across
  them (triode), and the leg currents no longer matched between the two regions. The same step,
  divided by the lower pair gm, is larger than before in volts.

Variant 2: longer cascodes
  Variant 1 with XM7 to XM10 at L = 1 um and twice the width: the step fell only to 7.2 mV at
  ff_hot, so output resistance was not the cause. Headroom was.

Variant 3: headroom for the folding cascodes
  Variant 1 with XM5, XM6, XM7, XM8, XM9, XM10, XM11 and XM12 twice as wide (and XM5D, XM29 with
  them), the PMOS cascode line's diode XMCP at 9u/2.8u and the NMOS one XMCN at 1u/4u, so that
  XM5 has 0.41 V and XM7 0.22 V at ff_hot. The offset step fell to 0.6 to 1.7 mV at every corner
  and sfdr rose to 65.7 dB at ff_hot, but read 61.5 dB at ss_hot. The hold node itself read
  61.8 dB there, 62.8 dB already 5 ns after the edge, so at ss_hot the switch's tracking sets
  sfdr and the amplifier adds 0.3 dB. settle_slow still read 12.3 mV at ff_hot. A copy of the
  deck that saves the tails shows the cause: on the step from 0.1 to 1.5 V the output lags 1.3 V
  at the edge, XMP1 (gate on the hold node) is off with TP held one VSG above INN, and as INN
  catches up TP rises 0.9 V and XMP1's channel forms under its gate. The kick is that channel's
  charge, (4/3) I L^2 / (mu Veff), at a fixed gm proportional to L^2.

Variant 4: 300 uA folding legs (ugf_spread)
  Variant 3 with XM5 and XM6 at 360 um for 300 uA legs: the floating class-AB pair's current
  varies less between the regions (210 to 300 uA against 110 to 200), the output quiescent
  current falls (126 uA at mid-supply and 189 uA at VDD-0.1 V at ff_hot, against 244 and 345),
  and ugf_spread fell to 16.3, 9.0, 22.3, 10.5 and 25.8 % at tt, ss_cold, ss_hot, ff_cold and
  ff_hot. But pm_fast fell to 50.7 degrees at ff_cold and 52.3 at ff_hot (lower output pole), and
  with XMPO's gate nearer VDD the offset step at ff_hot came back (12.3 mV).

Variant 5: short pairs at the offset rows' areas
  Variant 3 with NMOS pairs 8.1u/2.1u (17 um^2) and PMOS 16u/1u (16 um^2): kick 5.4 mV at
  ff_hot and 3.8 mV at ss_hot, settle_slow met, sfdr 62.9 and 67.4 dB at ss_hot and ff_hot,
  pm_fast 62.0 degrees. But offset_high read 18.3 mV and offset_low -15.3 mV (30 samples),
  sfdr_mismatch 59.4 dB on 4 of 30. Per region the PMOS region's offset sigma was 5.0 mV against
  3.5 mV in the NMOS region: the bottom mirror carries 290 uA there, and its mismatch current,
  divided by the pairs' 0.25 mS, dominates.

Variant 6: wide output devices with 300 uA legs (ugf_spread)
  Variant 5 with XMPO 400u, XMNO 140u, their class-AB references doubled and 300 uA legs:
  ugf_spread 11.7, 10.4, 17.8, 12.2 and 25.6 %, but pm_fast 49.6 to 56.1 degrees at tt, ss_cold
  and the fast corners, and XMPO's gate only 0.5 V below VDD at ff_hot, so the cascodes went into
  triode again and the offset step read 27 mV there.

Further steps toward the design (the offset rows against the kick and the phase margin)
  * Bottom mirror 120u/3u with PMOS pairs at 1.4 um: offset rows 14.1 and -12.2 mV, but the kick
    back to 9.9 mV at ff_hot (L^2). With PMOS at 1 um: 14.6 and -13.0 mV.
  * NMOS 12.6u/2.1u, PMOS 24u/1u, bottom mirror 120u/3u: offset 11.9 and -10.6 mV, kick 6.9 mV,
    but pm_fast 44.9 degrees at ff_hot. The mirror's gates load its diode node D, whose pole
    (about 86 MHz with 360 um^2 per device) sits near the loop's unity-gain frequency. With the
    mirror back at 80u/2u, 57.0 degrees but offset_high 15.0 mV.
  * NMOS pairs at 30 um^2 (13.4u/2.24u): offset_high still 14.95 mV, so the NMOS pair was not the
    term that sets it.
  * NMOS 16u/2u, PMOS 32u/1u, bottom mirror 100u/2.5u, Miller capacitors 0.47 pF: offset 11.5 and
    -10.1 mV, sfdr_mismatch 1 of 30 below 62 dB, but kick 8.2 mV and held error 9.5 mV at ff_hot,
    too close to the 10 mV at which the settling measurement counts it.

Design: variant 7
  NMOS pairs 14.4u/1.8u (26 um^2, W/L 8), PMOS 25.6u/0.8u (20.5 um^2, W/L 32), steering three
  times each; folding sources XM5 and XM6 240u/2u, cascodes XM7 and XM8 160u/0.5u, bottom mirror
  100u/2.5u, cascodes XM9 and XM10 80u/0.5u, XMCP 9u/2.8u, XMCN 1u/4u; Miller capacitors 0.47 pF
  with 1.9 kohm (rppd 0.5u x 3.6u; 1.3 kohm gave 58.5 degrees at ff_hot), slow-range pair 0.2 pF
  hung on OUT and switched to X1 and Y1. The two pairs' gm at the full tail are 0.375 and
  0.388 mS at tt (3.3 % apart), and the gm sum stays within -8.0 to +12.7 %. On the schematic,
  every corner: held error after every 2 V step 2.4 to 3.3 mV (fast) and 5.0 to 7.3 mV (slow),
  sfdr 62.8 to 70.7 dB, pm_fast 61.4 to 72.4 degrees, offset 12.1 and -10.9 mV. The extracted
  figures are in the README. What it gives up: sfdr_mismatch reads below 62 dB on more samples
  than before (the pairs are smaller, and their own mismatch is the part of the step that gm
  balance does not cancel), and ugf_spread still misses (next entry).

Bound on ugf_spread
  With the pairs' gm balanced, the input stage spreads the loop's unity-gain frequency by at most
  +10 to +15 % (PMOS and NMOS regions, variant 7). The rails set the row: within 0.1 V of VDD the
  unity-gain frequency falls 25 to 46 % (0.1 V from VSS, 1 to 24 %). There, the output device
  carries 300 to 420 uA with 0.1 V across it and is in triode (XMPO at 3.5 V, ff_hot, variant 1: gm 1.48 mS
  against gds 2.33 mS), and the Miller loop loses the ratio of the gate node's load to the output
  stage's gain times the Miller capacitance. Lower rail current (variant 4) or wider output
  devices (variant 6) bring the row to 9 to 26 %, but each lowers the output device's VSG, which
  at ff_hot is 0.63 V today, while the folding source and its cascode need about 0.55 V under
  XMPO's gate; they then lose the phase margin (50 to 56 degrees) and, with the cascodes in
  triode, the offset step that sets sfdr (12 to 27 mV at ff_hot). No sizing of this topology, in
  which the folding mesh drives the output gates directly, keeps the rails within 20 % with
  pm_fast and sfdr met. Closing it needs more headroom at the output gates, a change of the output
  stage's topology.

Finger widths compared as computed
  The layout script refused the resized PMOS input row ("XMP1 does not fit the array of XMP3"):
  76.8/12 and 25.6/4, both 6.4 um, differ in their last bits as floating-point numbers. Fix: finger
  widths are rounded to 1 nm before the array compares them.

Via pads beside a riser
  Redrawn to the second iteration's sizes, the core failed the kit's M2.b (0.21 um Metal2 space or
  notch) on D's track: a pin of the bottom mirror landed 0.49 um from D's riser, and the two via
  pads, 0.29 um wide on the 0.2 um track, left a 0.2 um notch between them. Fix: where a pin's pad
  lies that close to its riser's, the script draws one Metal2 pad over both.

Model
-----

Kick table in the lag
  The model's first kick table ran through every (lag, kick) point of the kick deck. In the fast
  range at tt the points do not rise with the lag: a +1 V step from 0.65 V kicks -3.6 mV at 60 mV
  of lag, a +2 V step +4.9 mV at 131 mV. A least-squares line through zero for each sign followed,
  and the model still read the sfdr bench's tone 6.1 dB cleaner than the transistors at tt
  (68.7 against 62.6 dB). Cause: on a tone the input moves through the sampling edge, and the
  transistors' held value then departs from the model's by an amount in proportion to the lag
  whose factor depends on the level: about -0.02 where one input pair works alone and -0.15 where
  the pairs hand over about mid-supply, against a table fitted on steps 10 ns before the edge
  with no level in it (+0.02). Fix: the kick is a table in the level and the lag, fitted at each
  corner on ramps into the edge against the model without a kick (``doc/model.rst``); the model
  then reads the tone within 0.5 dB of the transistors at 1.02 and 4.92 MHz, at tt and ss_hot
  (``doc/model_records.rst``).

Noise analysis after the loop's .ac
  In the follower and switch decks, .noise run after the .ac sweeps stopped with "Too many
  iterations without convergence" and no noise plot. Cause: the noise input source had no AC
  value and the sweep started from the state that the .ac runs left. Fix: the source gets an AC
  magnitude and the deck solves an operating point before .noise.

Slew read before its step
  At ss_cold the down slew read 1.2 V/us: the first falling crossing of the 80 % level was ringing
  just after the up step. Fix: each measure starts at its own step.

A deck's title read as an error
  The model bench took any line with the word 'error' in ngspice's output for a failure, and the
  kick deck's title, which ngspice echoes, speaks of the held error: the bench failed at every
  corner. Fix: only lines that begin with 'Error', aborted analyses, 'timestep too small' and
  missing vectors count.
