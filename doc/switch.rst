Sampling switch
===============

The switch bench (``bench/switch.sp``, run by ``make switch`` or
``signoff sim signoff/leaf.toml switch --corner CORNER``) holds the clock generator, the switch and
its dummy and the hold capacitor, with the hold node loaded by its real next stage as in the whole
circuit: the amplifier leaf_amp as a follower with its bias leaf_bias, a PMOS-mirror reference
current into IREF and 2 pF of cap_cmim for the ADC's DAC on VOUT. VIN comes from 100 ohm with 1 ns
edges, CLK, EN and RANGE from 200 ohm, at 10 MS/s in the fast range. The bench prints:

* Ron of a second switch (gates fully on) from 0.1 V to VDD-0.1 V: at 0.1 V, its peak, at VDD-0.1 V;
* the pedestal (held value on the hold node at the next rising CLK edge minus the generator at the
  sampling edge) over 0.1 V to VDD-0.1 V in 50 mV steps, and its largest distance from its best
  straight line;
* the gate timing: CLK to PHI, the PHI and PHIB edges (10 to 90 %), the PHI to PHIB skew, the
  non-overlap gaps to the dummies, and the clock generator's mean current;
* the SFDR of the hold node's held values for the 2.8 Vpp tone of the sfdr bench;
* a short power-down run (EN low from 100 ns, tone on VIN, 2.2 us): the highest PHI and DUM and the
  lowest PHIB and DUMB, the peak-to-peak of the hold node (what of the tone gets through the open
  switch) and the clock generator's current.

The switch was sized on this bench before the amplifier existed, with a 110 fF cap_cmim in place
of the amplifier's input. Those figures are kept below for comparison.

Choice
------

* Main devices: NMOS 24u/0.45u and PMOS 48u/0.4u, six fingers each. Minimum lengths, because
  channel charge times Ron grows as L squared. The PMOS is twice the NMOS to keep the Ron peak
  near 2 V low at 3.0 V supply.
* Gate edges of 0.1 to 0.26 ns, from drivers placed at the switch. A light first PHI stage lets
  PHI fall as PHIB rises (PHIB 45 to 70 ps ahead at tt, ss_cold and ss_hot).
* Half-size dummies (NMOS 12u/0.45u, PMOS 24u/0.4u, three fingers each), as the specification
  asks, with a 30 x 30 um cap_cmim from VIN to VSS inside the switch. With the 100 ohm source
  alone the VIN pin dips while the gates fall and the hold node takes about two thirds of the
  channel charge; the input-side capacitor makes both sides alike, so the split is even. This is
  the third attempt below, taken into the design once the amplifier's REF and cascode line
  recovered fast (see Results). The capacitor is the larger part of the load on VIN (Input load).
  At 0.90 and 0.60 pF the pedestal reaches 5.0 and 8.4 mV at ff_cold and the held error grows at
  ss_hot, ff_cold and ff_hot (Design failures, smaller input-side capacitor), so it stays at 1.35 pF.

Results with the amplifier as load
----------------------------------

Schematic, ``signoff sim signoff/leaf.toml switch --schematic`` over the five corners on commit
25578d4 (the amplifier's second iteration): half-size dummies, input-side capacitor and aligned
gates.

=========  ==============  =============  ============  ===========  ==============  =================
Corner     Pedestal, max   Off its line   Hold SFDR     CLK to PHI   Clock current   Ron low/peak/top
=========  ==============  =============  ============  ===========  ==============  =================
tt         2.05 mV         0.47 mV        68.2 dB       0.78 ns      31.4 uA         61/162/101 ohm
ss_cold    1.37 mV         0.33 mV        65.9 dB       0.85 ns      26.5 uA         53/221/126 ohm
ss_hot     1.75 mV         0.39 mV        63.0 dB       1.09 ns      27.4 uA         89/255/159 ohm
ff_cold    2.43 mV         0.56 mV        70.7 dB       0.58 ns      36.6 uA         43/104/67 ohm
ff_hot     3.16 mV         0.64 mV        69.0 dB       0.75 ns      37.1 uA         69/131/88 ohm
=========  ==============  =============  ============  ===========  ==============  =================

The smaller input pairs of the second iteration kick the hold node less, so the hold-node SFDR
rose by 3.3 to 5.3 dB against the first amplifier (59.6 to 65.4 dB, commit 430dc05). At ss_hot
it is set by the switch's tracking: the hold node 5 ns after the edge already reads 62.8 dB on
the sfdr bench (Design failures, variant 3). The pedestal is off its straight line by 0.56 and
0.64 mV at ff_cold and ff_hot, over the plan's 0.5 mV.

CLK to PHI is 1.09 ns at ss_hot, 0.09 ns over the settling budget's 1 ns (Architecture, fast
settling).

The figures below, down to the attempts, are from the switch with 0.69 and 0.65 dummies, before
the change.

=========  ==============  =============  ============  ===========  ==============  =================
Corner     Pedestal, max   Off its line   Hold SFDR     CLK to PHI   Clock current   Ron low/peak/top
=========  ==============  =============  ============  ===========  ==============  =================
tt         0.95 mV         0.94 mV        58.1 dB       0.62 ns      32.9 uA         61/162/101 ohm
ss_cold    1.34 mV         1.04 mV        59.7 dB       0.66 ns      28.0 uA         53/221/126 ohm
ss_hot     1.96 mV         0.65 mV        57.4 dB       0.85 ns      28.7 uA         89/255/159 ohm
ff_cold    4.47 mV         1.25 mV        57.9 dB       0.47 ns      38.1 uA         43/104/67 ohm
ff_hot     1.70 mV         0.65 mV        56.2 dB       0.60 ns      38.5 uA         69/131/88 ohm
=========  ==============  =============  ============  ===========  ==============  =================

The gate timing is the same as with the stand-in load: PHI falls in 0.10 ns at tt (0.07 at
ff_cold, 0.15 at ss_hot), PHIB rises 0.18 ns after PHI falls (0.13 to 0.27 ns), and the dummies
switch 0.39 to 0.83 ns after the main gates.

With those dummies and against the stand-in load, the pedestal changed by 0.5 mV or less, since the amplifier's input
pairs take little charge after a 50 mV step, but the hold-node SFDR fell from 65 to 68 dB to 56.2
to 59.7 dB, since the held value carries the kick of the input pairs, which follows the input's
slope (Architecture, hold node budget).

Power-down run, same command: with EN low, PHI and DUM stay at 35 mV or less and PHIB and DUMB at
VDD at every corner; the hold node moves by 2.1 to 3.4 mV peak to peak under the 2.8 Vpp tone (2.15
mV at ff_hot, 3.38 mV at ss_cold); the clock generator still draws 0.55 uA (ss_hot) to 1.09 uA
(ff_cold) while CLK keeps running. That it is more at ff_cold than at ff_hot points to the CLK
receiver, which EN does not gate, switching rather than to leakage (not checked further). No row
uses these figures; the run takes 2.2 us of simulated time against 20 us for the rest of the bench.

Earlier results with the stand-in load
--------------------------------------

Schematic, same command, with a 110 fF cap_cmim on the hold node in place of the amplifier (the
bench before the amplifier was wired in).

=========  ==============  =============  ============  ===========  ==============  =================
Corner     Pedestal, max   Off its line   Hold SFDR     CLK to PHI   Clock current   Ron low/peak/top
=========  ==============  =============  ============  ===========  ==============  =================
tt         1.12 mV         0.89 mV        67.8 dB       0.62 ns      32.9 uA         61/162/101 ohm
ss_hot     2.20 mV         0.72 mV        65.2 dB       0.85 ns      28.8 uA         89/255/159 ohm
ss_cold    1.26 mV         1.12 mV        66.0 dB       0.66 ns      28.0 uA         53/221/126 ohm
ff_cold    4.85 mV         1.16 mV        68.0 dB       0.47 ns      38.1 uA         43/104/67 ohm
ff_hot     2.18 mV         0.77 mV        67.7 dB       0.60 ns      38.5 uA         69/131/88 ohm
=========  ==============  =============  ============  ===========  ==============  =================

Against the plan's targets (Architecture, switch section), the pedestal stays within 4 mV except at
ff_cold (4.85 mV with the stand-in, 4.47 mV with the amplifier), and its distance from the straight
line is 0.65 to 1.25 mV against 0.5 mV. The switching parameter B is about 0.9 to 1.0 at 0.1 V
(hand estimate), against 0.8.

Half-size dummy attempts
------------------------

The specification asks for a half-size dummy. Three switches with dummies of exactly half the main
devices (NMOS 12u/0.45u, 3 fingers; PMOS 24u/0.4u, 3 fingers: the main devices' finger width and
length) were tried against these marks: held error (function) at most 10 mV at every corner, the
pedestal no worse than the committed switch's, and sfdr no lower than with the committed switch
(60.1 dB at tt from signoff sim; 60.6, 59.1, 58.8 and 58.3 dB at ss_cold, ss_hot, ff_cold and
ff_hot in the results table of the CI run), with the other rows kept. Every attempt fails one of
them at the time, so the switch kept its 0.69 and 0.65 dummies until the third attempt went into
the design (Choice).

For a first look, half-size dummies alone, on the stand-in bench at tt, leave -11.3 mV at 0.1 V and
+17.6 mV at 3.2 V (ngspice on the staircase of the switch bench, 100 mV steps).

Where a figure below says "signoff sim", it is from
``signoff sim signoff/leaf.toml BENCH --corner CORNER`` with the attempt in ``ip/``. Where it says
"same deck", it is from ngspice on the deck that this command writes for the bench and corner, with
the attempt's switch and clock generator put in place of the committed ones in its cells, and the
bench's own measurement after it.

1. **Input-side capacitor.** A cap_cmim of 30 x 30 um (1.35 pF plus fringe) from VIN to VSS inside
   the switch, so that the VIN side looks like the hold side while the gates switch, and the
   committed clock generator. A sweep on the stand-in bench at tt (ngspice, 100 mV steps) gave
   10 x 10 um: -8.7 to +14.8 mV, 22 x 22 um: -2.5 to +7.5 mV, 30 x 30 um: +0.6 to +4.0 mV,
   38 x 38 um: +1.1 to +3.3 mV, 46 x 46 um: +1.0 to +4.2 mV. The channel-charge split is balanced
   near 30 um at the four corners that were run (tt, ss_hot, ff_hot, ff_cold), but a hump of
   about +3 mV remains from 1.3 V up, wherever the PMOS conducts, whatever the capacitor.
   Switch bench (same deck): pedestal 3.68 mV at tt (0.76 mV off its line), 3.13 mV at ss_hot
   (0.75 mV), 4.78 mV at ff_hot (1.01 mV); hold SFDR 59.7, 57.9 and 57.1 dB.
   Function (same deck): 3.63, 2.67, 3.45, 4.09, 5.32 mV at tt, ss_cold, ss_hot, ff_cold, ff_hot.
   sfdr (same deck): 60.9 dB at tt, 58.3 dB at ss_hot, 57.0 dB at ff_hot.
   Fails: the pedestal is three to four times the committed switch's at tt, and sfdr falls 0.8 dB
   at ss_hot and 1.3 dB at ff_hot.

2. **Slower gate edges.** No input capacitor; the PHI pull-down and the PHIB pull-up at the switch
   cut to a quarter (10u to 2.5u NMOS, 24u to 6u PMOS), so that the channel has time to empty into
   the 100 ohm source. The hold side's share does fall, but it now depends on the overdrive, and the
   pedestal turns S-shaped in VIN (R2 of the design review). Switch bench (same deck): pedestal 7.71
   mV at tt (4.59 mV off its line), 4.67 mV at ss_hot (2.81 mV), 9.54 mV at ff_hot (6.53 mV); hold
   SFDR 56.6, 55.2 and 54.3 dB. Function (same deck): 6.43, 5.06, 5.43, 10.67, 9.48 mV at tt,
   ss_cold, ss_hot, ff_cold, ff_hot. sfdr (same deck): 56.0 dB at tt. Fails: the held row at ff_cold
   (10.67 mV), the pedestal at the three corners run, and sfdr at tt.

3. **Input-side capacitor and aligned gates.** The capacitor of attempt 1, and the first PHI stage
   of the clock generator cut from 12u/6u to 3u/1.5u, so that PHI is as late as PHIB, which has one
   stage more: PHIB now rises 30 to 70 ps before PHI falls (it lagged by 0.13 to 0.27 ns). With PHIB
   one stage late, the NMOS charge left on the hold node flowed back to VIN through the PMOS that
   was still on, and the half-size NMOS dummy took too much; that was the +3 mV hump of attempt 1.
   On the stand-in bench (ngspice, 100 mV steps) the pedestal is +0.7 to +3.1 mV at every corner
   and 0.31 to 0.61 mV off its line.
   Switch bench (signoff sim), corner: pedestal (off its line), hold SFDR, CLK to PHI, PHI fall:

   =========  ================  =========  ========  ========
   Corner     Pedestal          Hold SFDR  CLK-PHI   PHI fall
   =========  ================  =========  ========  ========
   tt         1.55 (0.78) mV    59.4 dB    0.78 ns   0.18 ns
   ss_cold    1.06 (0.63) mV    61.1 dB    0.85 ns   0.18 ns
   ss_hot     1.41 (0.54) mV    57.7 dB    1.09 ns   0.26 ns
   ff_cold    1.86 (1.07) mV    59.5 dB    0.58 ns   0.13 ns
   ff_hot     2.35 (0.89) mV    56.6 dB    0.75 ns   0.20 ns
   =========  ================  =========  ========  ========

   Function (signoff sim): 1.52, 0.85, 2.48, 2.37, 3.53 mV at tt, ss_cold, ss_hot, ff_cold, ff_hot
   (today 1.82, 2.19, 1.69, 5.06, 3.64). sfdr (signoff sim): 60.9 dB at tt, 61.8 at ss_cold, 58.4 at
   ss_hot, 60.2 at ff_cold, 57.4 at ff_hot. settle_fast (signoff sim): 0.97, 0.25, 1.418, 0.83, 1.15
   mV at tt, ss_cold, ss_hot, ff_cold, ff_hot (today 1.380 mV at ss_hot, same command). Fails: sfdr
   falls 0.7 dB at ss_hot and 0.9 dB at ff_hot (it rises 0.8 to 1.4 dB at the other three corners),
   and settle_fast misses at ss_hot (1.418 mV against 1.4), because the weak PHI stage moves the
   sampling edge 0.24 ns later there: CLK to PHI is 1.09 ns against the 1 ns of the settling budget
   (Architecture, fast settling), and PHI falls in 0.26 ns against 0.2 ns. The pedestal's worst
   corner improves (2.35 mV at ff_hot against 4.47 mV at ff_cold), though it is 0.6 mV above the
   committed switch's at tt and ff_hot. At ss_hot and ff_hot the hold-node SFDR rises (57.7 and 56.6
   dB against 57.4 and 56.2 dB), so the sfdr loss there is in the amplifier; a likely cause, not yet
   checked, is that the input capacitor lets the hold node jump faster at the start of tracking, so
   the input pairs see a faster edge.

Attempt 3 went into the design once the amplifier's steering reference and cascode line recovered
fast (Choice, and the results with the amplifier as load above).
