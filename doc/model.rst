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
- **Kick.** The hold node moves after sampling by a table in the follower's lag (hold node minus
  output at the falling CLK edge), one least-squares line through zero for each sign in each range.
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
   * - ``kick.sp``
     - the whole circuit
     - held error after steps of +-2, +-1 and +-0.5 V 10 ns before the sampling edge, minus the
       static one, against the lag, in both ranges
   * - ``ramp.sp``
     - the whole circuit
     - held VOUT on the ramp: 32 levels from 0.1 V to VDD-0.1 V, fast range, a new level 5 ns
       after each rising CLK edge, after two warm-up samples

It writes the figures into ``leaf_params.txt`` in the run folder, runs the model on the same ramp
(``stimulus.txt``, written from the same list of corners as the deck's source), and prints
``agree_mv``, the largest difference between the model's held values and the transistors', with a
line for each level and the figures it took. It keeps nothing between runs and exits non-zero when
a deck, a measure, Icarus or the model fails. ``speed_ratio`` is the ramp's ngspice time over the
model's, from the same run. ``tests/test_model.py`` runs the model on figures with known answers
(pedestal and offset in each range, slew in each direction, the kick, the fixed seed, a missing or
unknown figure), and ``tests/test_model_figures.py`` the tables and the agreement figure.

The agreement at every corner is in the README's results table and in the datasheet.

What the model leaves out
-------------------------

- The kick is not one function of the lag. In the fast range at tt, a +1 V step from 0.65 V kicks
  -3.6 mV at 60 mV of lag and a +2 V step +4.9 mV at 131 mV (``signoff sim signoff/leaf.toml model
  --corner tt``). The held error also depends on which input pair carries the level. On the sfdr
  bench's tone at tt the model's held values differ from the transistors' by up to 4.3 mV, most
  after falling steps of about 0.85 V in the pairs' hand-over region (1.2 to 1.9 V), where the
  input changed 50 ns before the edge and little lag is left at it. The model therefore reads the
  fast-range tone some 6 dB cleaner than the transistors (the check in the long records); the
  held-sample ramp, whose 0.1 V steps leave no lag, is not affected.
- The pedestal is measured in the fast range and used in both.
- The bias share scales the slew rates and the poles linearly while the circuit wakes up; the
  wake-up transient itself is not compared with the transistors (the wakeup row does that).
- No leakage of the hold node or of VOUT in power-down.
