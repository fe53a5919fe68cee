Sampling switch
===============

The switch was sized on its own bench (``bench/switch.sp``, run by ``make switch``) before the
amplifier: the clock generator, the switch and its dummy, the hold capacitor, a 110 fF cap_cmim
in place of the buffer's input, VIN from 100 ohm with 1 ns edges and CLK from 200 ohm at 10 MS/s.
The bench prints the pedestal (held value at the next rising CLK edge minus the generator at the
sampling edge) over 0.1 V to VDD-0.1 V in 50 mV steps, its largest distance from its best straight
line, and the SFDR of the hold node alone for the 2.8 Vpp tone of the sfdr bench.

Choice
------

* Main devices: NMOS 24u/0.45u and PMOS 48u/0.4u, six fingers each. Minimum lengths, because
  channel charge times Ron grows as L squared. The PMOS is twice the NMOS to keep the Ron peak
  near 2 V low at 3.0 V supply.
* Gate edges of 0.1 to 0.2 ns (0.07 ns at ff_cold), from drivers placed at the switch. PHIB lags
  PHI by one stage (0.18 ns at tt), so the PMOS opens last. With the two aligned, the pedestal
  stepped by about 3 mV near 1.4 V.
* Dummies of 0.69 (NMOS) and 0.65 (PMOS) of the main devices. With the 100 ohm source the VIN pin
  dips while the gates fall and the hold node follows it through the switch that is still on, so
  the hold side takes about two thirds of the channel charge at every corner. Faster edges do not
  move this below 0.66. Half-size dummies left -9 to +17 mV of pedestal at tt. Note that the
  ratio depends on the source impedance: from a 1 ohm source a half-size dummy already leaves
  +10.9 mV at 0.1 V.

Results
-------

Schematic, ``signoff sim signoff/leaf.toml switch --corner CORNER``.

=========  ==============  =============  ============  ===========  ==============  =================
Corner     Pedestal, max   Off its line   Hold SFDR     CLK to PHI   Clock current   Ron min/peak/top
=========  ==============  =============  ============  ===========  ==============  =================
tt         1.12 mV         0.89 mV        67.8 dB       0.62 ns      32.9 uA         61/162/101 ohm
ss_hot     2.20 mV         0.72 mV        65.2 dB       0.85 ns      28.8 uA         89/255/159 ohm
ss_cold    1.26 mV         1.12 mV        66.0 dB       0.66 ns      28.0 uA         53/221/126 ohm
ff_cold    4.85 mV         1.16 mV        68.0 dB       0.47 ns      38.1 uA         43/104/67 ohm
ff_hot     2.18 mV         0.77 mV        67.7 dB       0.60 ns      38.5 uA         69/131/88 ohm
=========  ==============  =============  ============  ===========  ==============  =================

Against the plan's targets, the pedestal stays within 4 mV except at ff_cold (4.85 mV), its
distance from the straight line is 0.72 to 1.16 mV against 0.5 mV, and the hold-node SFDR of
65.2 dB at ss_hot leaves little for the buffer, since the tracking error through Ron peaks there.
The switching parameter B is about 0.9 to 1.0 at 0.1 V (hand estimate), against 0.8. EN low holds
PHI at VSS, PHIB at VDD and the dummies off, which was checked at tt only.
