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
  Phase margin was 43 to 56 degrees at ff_cold, and doubling the output quiescent current lowered
  it further. Cause: a lightly damped pole pair at the cascode nodes, not the output pole. Fix: a
  rppd resistor of about 1.6 kohm in series with each Miller capacitor, which gives 62 degrees at
  ff_cold.

Operating point with the switch open
  Benches whose CLK started low failed their operating point and fell back to a transient one.
  Cause: with the switch open the hold node has no DC path. Fix: every bench starts in tracking
  (CLK high), and the wakeup bench starts active and spends 1 us in power-down before enable.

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
  the gm, and 0.45 pF Miller capacitors to keep the unity-gain frequency. The worst sample is now
  60.9 dB, still short of 62 dB (listed in signoff/pending).

Slow transient runs
  The function bench took 61 s at tt. Cause: a 50 ps print step also caps ngspice's largest time
  step. Fix: 0.5 ns print steps (1 ns in the slow range), 23 s at tt with the same figures.
