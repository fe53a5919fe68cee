The real-number model
=====================

``model/leaf_model.sv`` is a SystemVerilog model of LEAF in real numbers, run under Icarus Verilog
(``model/leaf_model_tb.sv`` drives it from a stimulus file and writes one held sample per line).
It steps its state every 20 ps (50 ps and 400 ps in the long records of the fast and slow range)
by the equations at the top of the file:

- **Switch.** While the delayed clock is high, the hold node follows the source through the source
  impedance and the switch's on-resistance, a table in the hold-node voltage, into the hold
  node's capacitance. The switch opens ``clk_to_switch`` after the falling CLK edge. The hold node
  then steps by the pedestal, a table in the input, and by the kick (below).
- **Follower.** An integrator of unity-gain frequency ``wu`` and a second pole ``w2``, fitted to
  the loop's crossover and phase margin at mid-supply (``w2 = wc tan(PM)``,
  ``wu = wc sqrt(1 + (wc/w2)^2)``). The first stage's rate is clipped to the slew rates up and
  down. The static transfer (finite gain and offset together) is a table in the input from .dc,
  so the integrator adds no DC error. RANGE selects the slow range's loop, slew and offset figures,
  measured with every bias current divided by 8 and the second Miller capacitor in.
- **Kick.** The hold node moves after sampling by a table in the level and the follower's lag
  (hold node minus output at the falling CLK edge), one for each range: at each of its levels the
  kick against the lag, straight lines between the points and the end values beyond them, and
  straight lines between the levels. It holds all that the transistors' held value does with a
  moving input beyond the rest of the model: the input pairs' gate charge after the edge, and the
  part of the sampling instant that ``clk_to_switch`` and the tracking time constant leave out.
- **EN.** In power-down the switch stays open, the bias share ``b`` is zero and the output holds
  (VOUT is high impedance into the DAC). After EN rises, ``b`` comes up with the wake-up time
  constant and scales the slew rates and both poles.
- **Noise**, an estimate from .noise, since ngspice has no periodic noise analysis: the hold
  node's rms in track (its kT/C) frozen at each sampling edge, and the follower's rms output noise
  (1 kHz to 10 GHz) redrawn at each sampling edge, from a fixed seed. The hold node's capacitance
  is the kT/C that its noise gives. The agreement run turns the noise off, as ngspice's transient is
  silent.

The model bench
---------------

``python3 -m leaf.model_bench`` is the command bench ``model`` of ``signoff/leaf.toml``. At its corner
it runs five decks of ``bench/model/`` through signoff's corner header and netlists (the drawn
core extracted, the other blocks from their schematics), one after another, in its run folder:

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Figures
   * - ``follower.sp``
     - bias and amplifier as a follower, 2 pF load
     - static transfer (.dc, 0.1 V to VDD-0.1 V, 50 mV), crossover and phase margin (.ac, double
       injection at OUT), output noise (.noise), slew up and down (2 V steps, 20 to 80 %), each in both ranges
   * - ``switch.sp``
     - clock generator, switch, hold capacitor, amplifier as its load
     - on-resistance (.dc, 0.1 V steps), hold-node noise in track (.noise), pedestal at 18 levels (the
       range's ends and 16 between the ramp's levels), CLK to switch delay
   * - ``wake.sp``
     - bias and amplifier
     - time for the supply current to come 63 % of the way after EN rises
   * - ``kick_fast.sp``, ``kick_slow.sp``
     - the whole circuit
     - held VOUT after ramps into the sampling edge and on to the next rising edge, as a tone moves:
       at 13 levels in the fast range (7 in the slow), 0.15 V apart within 0.45 V of mid-supply
       where the pairs hand over, up and down at 8 and 40 V/us (1 and 5 V/us slow), and a still
       sample at each level
   * - ``ramp.sp``
     - the whole circuit
     - held VOUT on the ramp: 32 levels from 0.1 V to VDD-0.1 V, fast range, a new level 5 ns
       after each rising CLK edge, after two warm-up samples

The kick comes from the model itself: the bench runs the model with every other figure and no kick
on the kick decks' ramps (``leaf_params_no_kick.txt``), and each ramp's kick is the transistors'
held value minus the model's, less the same difference on the still sample at its level. The table
is indexed by the model's own lag at the edge, which the testbench writes beside each held value,
so that the model reads it where it was measured.

It writes the figures into ``leaf_params.txt`` in the run folder, runs the model on the same ramp
(``stimulus.txt``, written from the same list of corners as the deck's source), and prints
``agree_mv``, the largest difference between the model's held values and the transistors', with a
line for each level and the figures it took. It keeps nothing between runs and exits non-zero when
a deck, a measure, Icarus or the model fails. ``speed_ratio`` is the ramp's ngspice time over the
model's, from the same run. ``tests/test_model.py`` runs the model on figures with known answers
(pedestal and offset in each range, slew in each direction, the kick in level and lag, the fixed
seed, a missing, unknown or garbled figure), ``tests/test_model_figures.py`` the tables and the
agreement figure, and ``tests/test_model_bench.py`` the kick's ramps.

The agreement at every corner is in the README's results table and in the datasheet.

The kick against the transistors' tones
---------------------------------------

The first kick table was a line through zero in the lag for each sign, fitted on steps 10 ns
before the edge, with no level in it. On the sfdr bench's tone the model read the fast range some
6 dB cleaner than the transistors. Its held values and the transistors', each less its own fitted
gain and offset, on the same 128 samples at tt and 1.02 MHz (mean in mV, model of commit 08a57d1
with its bench run at tt, on the sfdr bench of ``make model-records`` at commit d8d686d):

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Rising: transistors
     - Rising: model
     - Falling: transistors
     - Falling: model
   * - 0.6 to 1.2, PMOS pair alone
     - +2.61
     - +3.41
     - -3.22
     - -4.05
   * - 1.2 to 1.8, hand-over about REF
     - +0.45
     - +3.56
     - -1.26
     - -4.66
   * - 1.8 to 2.4, NMOS pair alone
     - +1.41
     - +3.45
     - -1.47
     - -3.26

Both follow the sign of the tone's slope, as a delay would, but the transistors' part shrinks
where the pairs hand over and the model's does not, and that change from region to region is
harmonic distortion. On ramps into the edge (the kick decks) the transistors' held value departs
from the model's without a kick by about -0.02 times the lag where one pair works alone, and
-0.13 to -0.15 times it at mid-supply (at 100 and 20 mV of lag), against +0.02 everywhere in the old
table. The kick is therefore a table in the level and the lag, taken on ramps. SFDR of the sfdr
bench's 128 samples, model against transistors (the model's noise off); before, the model of
commit 08a57d1 with its bench run at each corner; after, ``make model-records`` at commit d8d686d:

.. list-table::
   :header-rows: 1

   * - Corner, tone
     - Transistors (dB)
     - Model before (dB)
     - Model after (dB)
   * - tt, 1.02 MHz
     - 62.6
     - 68.7
     - 63.1
   * - tt, 4.92 MHz
     - 50.5
     - 57.2
     - 50.9
   * - ss_hot, 1.02 MHz
     - 58.6
     - 64.3
     - 58.9
   * - ss_hot, 4.92 MHz
     - 46.6
     - 53.8
     - 46.9

The held-sample ramp's agreement moves from 0.049 to 0.108 mV at tt and from 0.086 to 0.202 mV at
ss_hot (``signoff sim signoff/leaf.toml model``): the ramp's 0.1 V steps leave a lag of about a
millivolt, and the table's slope at mid-supply applies to it.

On the second iteration the model bench fits its table on the new input stage at each corner
(the table is taken from the transistors, nothing is typed in) and agrees with the transistors'
held-sample ramp within 0.042 mV at tt and 0.035 mV at ss_hot. On the sfdr bench's 128 samples
the model reads 68.2 and 62.9 dB at 1.02 MHz against the transistors' 68.2 and 62.7 dB (tt,
ss_hot), 55.4 and 49.6 dB at 4.92 MHz against 55.1 and 49.6 dB, and 73.1 dB against 73.5 dB at
102 kHz in the slow range at tt (``make model-records`` at commit a5994c0, its model bench and
transistor runs; ``doc/model_records.rst``).

What the model leaves out
-------------------------

- The kick is taken on ramps, as a tone moves the input. After a step 10 ns before the edge, while
  the amplifier still slews, the transistors kick otherwise: in the fast range at tt a +2 V step
  to 2.65 V kicks +4.9 mV at 131 mV of lag (the first kick deck), where the ramps give about
  -2.6 mV. The settle benches' figures therefore come from the transistors, not from the model.
- The pedestal is measured in the fast range and used in both.
- The bias share scales the slew rates and the poles linearly while the circuit wakes up; the
  wake-up transient itself is not compared with the transistors (the wakeup row does that).
- No leakage of the hold node or of VOUT in power-down.
