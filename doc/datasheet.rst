LEAF sample-and-hold buffer: datasheet
======================================

LEAF is the rail-to-rail sample-and-hold buffer in front of the 10-bit SAR ADC of an IHP SG13G2
microcontroller, on the kit's sg13_hv devices and the 3.3 V analog supply. A CMOS transmission gate
with half-size dummies samples VIN onto a 1.5 pF hold capacitor at the falling CLK edge, and a
two-stage class-AB follower with complementary input pairs copies the hold node to the ADC's DAC
(2 pF). RANGE selects 10 MS/s or 1 MS/s (every bias current divided by 8), and EN powers the block
down between bursts.

Where the figures come from
---------------------------

- **Extracted**: a whole ``signoff run signoff/leaf.toml`` on a clean clone, named in the header of
  the generated tables below (``make datasheet-table``). The drawn amplifier core, leaf_amp, is
  simulated from its extracted netlist (LVS matched, capacitance extracted); the bias, clock
  generator, switch and hold capacitor from their schematics with estimated wire loads.
- **Schematic**: the same benches with every block from its schematic (README, results).
- **Model**: the real-number model (``doc/model.rst``), with the figures that the model bench took
  from the transistors at the same corner. Noise figures are estimates from .noise, because
  ngspice has no periodic noise analysis.

Corners: tt (3.3 V, 27 C) with typical passives, ss_cold (3.0 V, -40 C) and ss_hot (3.0 V, 105 C)
with the kit's wcs passives (resistors, capacitors and bipolars), ff_cold (3.6 V, -40 C) and ff_hot
(3.6 V, 105 C) with its bcs passives. Corner crossings (sf, fs, supply and temperature against
process, passives against transistors) were run once outside CI on the blocks' shortest benches:
``doc/crossings.rst``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Levels
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VIN
     - analog input
     - 0.1 V to VDD-0.1 V
     - signal; the benches drive it from 100 ohm
   * - VOUT
     - analog output
     - 0.1 V to VDD-0.1 V, 2 pF load
     - held sample to the DAC; high impedance in power-down
   * - CLK
     - digital input
     - VSS / VDD, 1 ns edges
     - high tracks, the falling edge samples; 50 % duty, 10 MS/s or 1 MS/s
   * - RANGE
     - digital input
     - VSS / VDD
     - high: 10 MS/s, low: 1 MS/s; changed while EN is low (Power modes and wake-up)
   * - EN
     - digital input
     - VSS / VDD
     - high: active, low: power-down
   * - IREF
     - current input
     - 10 uA sunk, pin near 0.74 V
     - bias reference, from its own source with no capacitor on the pin; pulled to VSS in
       power-down (Operating conditions)

LEAF has no logic: RANGE and EN go straight to the bias and the clock generator.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 105 C
   * - Input range
     - 0.1 V to VDD-0.1 V
   * - Source impedance
     - 100 ohm (the benches' generator); what higher source resistance costs is under Input load
   * - Load
     - 2 pF (cap_cmim, the DAC)
   * - Sampling rate
     - 10 MS/s (RANGE high) or 1 MS/s (RANGE low), CLK high for half of each period
   * - Reference current
     - 10 uA into IREF, no capacitance added on the pin (below)

Reference current: IREF is pulled to VSS in power-down, so a reference left on keeps sinking its
10 uA into LEAF. After EN rises, the IREF line recharges from this current alone. The wakeup row
holds for a reference with no capacitance added on IREF, such as the benches' PMOS mirror. A
capacitor on IREF, such as the decoupling usual on a bias line, delays the wake-up beyond that row
and must not be fitted.

Block diagram
-------------

::

   VIN --[ transmission gate + dummy ]--+-- HOLD --[ constant-gm input | folded mesh, class-AB ]--+-- VOUT
              ^ PHI PHIB DUM DUMB       |                 ^ INN <-------------------------------+   2 pF
              |                       1.5 pF              |
   CLK --[ non-overlap clock generator ]                  | bias currents
   EN --------+----------------------------[ cascoded bias, 8:1 by RANGE, power-down ]<-- IREF 10 uA
   RANGE -----+

Characteristics
---------------

Every row of the specification at every corner, with its limit and the least margin over the
corners (positive inside the limit). Transistor rows are extracted (above); the model row compares
the model with the extracted transistors. The offset rows give mean minus and plus 3 sigma of 30
mismatch samples at tt; sfdr_mismatch the worst of the same 30 samples. A row marked pending is
unmet and listed, with its best figure, in ``signoff/pending``.

.. include:: datasheet_rows.rst

settle_fast and settle_slow are each the worst of four 2 V steps (up and down about mid-supply,
2.1 V to 0.1 V, VDD-2.1 V to VDD-0.1 V). The steps from 0.1 V up to 2.1 V and from VDD-0.1 V down
to VDD-2.1 V are not run. The wakeup figures compare the output 40 ns after the edge with the output
at the end of the hold, not with the final held value that settle_fast uses, and they are lower
than that error: wakeup's margin is not a settling margin (Power modes and wake-up).

The 300-sample offset run on the drawn core (``make offset300`` on commit 0d131c5,
``doc/offset300.rst``) gives offset_high -6.38 to 9.11 mV and offset_low -9.34 to 6.36 mV (mean
and 3 sigma), both inside 15 mV, and sfdr_mismatch below 62 dB on 13 of the 300 samples (worst
59.1 dB).

.. image:: offset_hist.png

Settling
^^^^^^^^

2 V steps 10 ns before the sampling edge, tt, extracted core and schematic (``make datasheet-runs``).
In both ranges the output settles to its held value well within 1.4 mV. The settle_fast and
settle_slow figures are the worst of four 2 V steps (up and down about mid-supply, 2.1 V to 0.1 V,
VDD-2.1 V to VDD-0.1 V). The steps from 0.1 V up to 2.1 V and from VDD-0.1 V down to VDD-2.1 V are
not run. The held value itself
lies 2.1 to 3.3 mV (fast) and 5.2 to 7.6 mV (slow) from the input after a 2 V step over the corners
(the settle benches in the run of the table above), since the input
pairs' gate charge kicks the hold node as the amplifier settles (``doc/failures.rst``); both stay
under the held row's 10 mV.

.. image:: settle_fast.png
.. image:: settle_slow.png

Spectrum
^^^^^^^^

The sfdr bench's 128 held samples at tt, extracted core (``make datasheet-runs`` at commit
a5994c0), and SFDR against the input frequency from the model at tt (``make model-records`` at
commit a5994c0; ``doc/model_records.rst``). The markers are the sfdr bench at 1.02 and 4.92 MHz, at
tt and at ss_hot, the sfdr row's worst corner, and its slow-range twin at 102 kHz at tt, each
beside the model on the same 128 samples with the figures of its corner: the model reads 0.0 to
0.3 dB above the transistors in the fast range and 0.4 dB below in the slow range. In the model
at tt the fast range reads 62.8 dB at 2.0 MHz and falls below the 62 dB limit above it, to 59.3 dB
at 3.0 MHz and 55.4 dB at 4.9 MHz, and the transistors read 55.1 dB at tt and 49.6 dB at ss_hot at 4.92 MHz: the kick grows with the
follower's lag, and so with the tone's slope.

.. image:: sfdr_spectrum.png
.. image:: sfdr_freq.png

Held error
^^^^^^^^^^

Held VOUT minus the input in 1 mV steps from the model, fast range, tt, with the transistors'
points from the model bench's ramp.

.. image:: held_error.png

Stability
^^^^^^^^^

Phase margin and unity-gain frequency of the follower's loop against the input level in both
ranges, tt, extracted core (``make datasheet-runs``, the stability bench's table).

.. image:: stability.png

Input load
^^^^^^^^^^

In hold VIN sees the switch's 1.35 pF input-side capacitor, and in track also the hold capacitor
and the amplifier's input through the closed switch. A source that charges this load too slowly
leaves its error in the held sample. The table below is
from ``make input-load``, schematic, with its limits from the held and settle_fast rows; the record
Input load has the capacitance at each level and corner and the errors at each resistance.

.. include:: datasheet_input.rst

Noise
^^^^^

The follower's output noise in track, an estimate from .noise because ngspice has no periodic
noise analysis, from ``make noise``, schematic, at mid-supply. The record Follower noise gives the
shares of each device group and the band. The held sample also carries the hold capacitor's kT/C
(53 uV rms at 27 C), and the SNR column takes a full-scale sine of 3.3 V peak to peak with the
10-bit quantisation noise, the follower's noise and kT/C.

.. include:: datasheet_noise.rst

Model figures
-------------

The last line, the ramp's ngspice time over the model's, is a ratio of wall-clock times of one run,
both taken while the other decks and benches share the machine, so it varies from run to run with
the load: 124 to 226 in the run below, 63 to 82 in the clean-clone CI of commit 39e80a5. It is not
a figure of the design.

.. include:: datasheet_model.rst

Power modes and wake-up
-----------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Supply current
     - Run
   * - fast range, 10 MS/s
     - 1.19 mA at tt (limit 2.2 mA)
     - extracted, the table above
   * - slow range, 1 MS/s
     - 0.170 mA at tt (limit 0.30 mA)
     - extracted, the table above
   * - power-down (EN low)
     - 0.0086 to 0.0163 uA at 105 C (stretch limit 1 uA)
     - extracted, the table above

The wakeup row takes a fast-range sample 1.045 us after EN rises. Its figures compare the output
40 ns after the edge with the output at the end of the 50 ns hold, for a 2 V step about mid-supply,
and that held value with the held value of the same step 0.5 us later. They are not the error to
the final held value that settle_fast gives, and they are lower than it. The bias and amplifier's
supply current comes 63 % of the way to its final value 40 to 84 ns after EN rises (the model
bench's wake-up time constant, above). In power-down PHI is held low, so the hold node keeps its
sample, VOUT is high impedance and IREF is pulled to VSS (Operating conditions, Reference current).

RANGE is changed while EN is low, and the wakeup row then applies. After RANGE rises with EN high,
the first fast-range samples miss the settling row.

Safe operating area
-------------------

The kit's hv models rate VGS, VGD, VGB and VDS at 3.0 V and VDB and VSB at 1.6 V. The process
specification rates VGS at 3.3 V at 27 C for hv NMOS of L 0.6 um or more and hv PMOS of L 0.5 um
or more; the switch (L 0.45 and 0.4 um) is below those lengths.

The SWSOA run (``make swsoa``, schematic, ``doc/swsoa.rst``, committed at commit d57bd85, whose
circuit is this datasheet's) covers ff_cold only. It lists 120 of LEAF's devices over at least one
limit. The worst values are Vgs 3.875 V (amplifier, XMS4), Vgd 4.038 V (amplifier, XMS1), Vgb
3.784 V (clock generator, XD1N), Vds 4.072 V (clock generator, XBHP), Vdb 4.038 V (amplifier, XMS1)
and Vsb 3.881 V (switch, XMP).

The worst gates are those of the slow-range Miller switches (XMS1, XMS4, XMS5 and XMS6 in the
amplifier's output stage). In the fast range a full-scale output step couples through the idle
capacitors XCM3 and XCM4 and drives their parked middle nodes beyond the rails. These gates
therefore exceed the process specification's 3.3 V rating at every supply, 3.3 V included, although
their lengths (0.6 and 0.5 um) are those that it rates. The full list by device is in
``doc/swsoa.rst``.

Layout
------

The amplifier core is drawn (``doc/layout.rst``), at the second iteration's sizes: 42,387 um^2,
DRC of the kit's main and maximal decks clean, LVS matched (``signoff run signoff/leaf_amp.toml``
on commit 21ee316; the picture is from ``make layout-png`` on the same commit). The bias, clock
generator, switch and hold capacitor are not drawn yet.

.. image:: leaf_amp_layout.png
   :width: 50%

What is not met
---------------

ugf_spread misses at every corner, and at the one crossing run on this design (sf), and
sfdr_mismatch misses on 3 of the 30 samples that CI runs; each stands in ``signoff/pending`` with
its best figure, the attempts recorded in ``doc/failures.rst`` and the note of the bound that
holds it. Seven of the eight corner crossings were not run on this design. The plan's 3 mV target
for the kick is met in the fast range and not in the slow range (4.2 to 5.8 mV).
