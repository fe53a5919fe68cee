Amplifier core layout
=====================

The amplifier core, leaf_amp with its two stages leaf_input and leaf_output, is drawn by
``layout/leaf_amp.py``. ``make layout`` writes ``build/gds/leaf_amp.gds``, which is never committed;
``make layout-png`` draws ``doc/leaf_amp_layout.png``. The script generates the kit's sg13_hv device
cells with KLayout's PCells (one KLayout process at a time: devices and resistors, then ties and
capacitors), places them in rows from the generated cells' extents and wires them by its own coordinates.

.. image:: leaf_amp_layout.png
   :width: 50%

Floorplan
---------

From the bottom:

* Substrate: the steering reference divider (XR1, XR2); the NMOS input pair in the middle of its
  steering pair, in one diffusion, two-finger units in the order ABBA out from the centre and a
  dummy finger at each end; the NMOS tail, control inverters and range switches; the bottom mirror
  XM11/XM12 interdigitated in the same way; the class-AB control, output NMOS and the cascodes
  XM9/XM10 as alternating, mirrored two-finger islands with a dummy island at each end.
* One n-well: the class-AB control, output PMOS and the cascodes XM7/XM8; the top mirror XM5/XM6;
  the PMOS tail, inverters, switches and clamps; the PMOS input pair in its steering pair.
* The Miller resistors, then the four cap_cmim.

Each row has a channel of Metal2 tracks under it (gates) and over it (contact strips). A net that
leaves its row runs on a Metal3 spine left of the rows. Grounded Metal3 shields stand between the
input, folding and output spines, 1 um from them. The class-AB nodes A to D rise on their own Metal3
lines over the left ends of the class-AB rows. The capacitor plates come down to Metal4 tracks.
Every port is labelled on its Metal3 spine.

Ties
----

Each transistor row has a tie along both sides of its diffusions (ptap1 under NMOS, ntap1 1 um
wide under PMOS for NBL.a), and another tie lies between the rows. Pins cross the ties on Metal2.
The script stops if two tie centres are more than 15 um apart. The largest gap is 15.0 um, across
the 12.5 um fingers of the PMOS input row. The kit's rules LU.a and LU.b allow 20 um from a tie, and
signoff's DRC runs them.

Sizes
-----

Every device's W, L and finger count is in the tables at the top of the script. W and L follow the
schematic. The finger count is the layout's own: a multiple of 4 where a pair is split about a row's
centre, so the input and steering pairs have 4 and 12 fingers where the schematic has ng of 3 and 9
(NMOS) or 10 and 30 (PMOS). LVS sums parallel fingers.

A size change is made and checked in this order:

#. Edit the device's W, L (and fingers, if a row needs it) in the script's table, as in the
   schematic.
#. ``make layout``. The script stops if a pair no longer splits evenly, a finger leaves the 10 nm
   grid, or two ties lie more than 15 um apart.
#. ``signoff extract signoff/leaf_amp.toml`` (a few seconds). It names any device whose size
   differs between schematic and layout, and writes the extracted netlist.
#. ``signoff run signoff/leaf_amp.toml --only drc,lvs``, then the benches on the extracted core.

Checks
------

``signoff run signoff/leaf_amp.toml``: no violation in the kit's main and maximal DRC decks
(density and antenna rules are not run), LVS match, 34,688 um^2. The planted fault
``spine_via_level`` (a Via2 where the Metal4 tracks need a Via3) fails LVS.

The table compares the extracted core with the schematic. The schematic carried estimated wire loads
(5 fF on each node, 30 fF on the output). Its figures are those of LEAF, section Results, from the CI
run of ``signoff run signoff/leaf.toml``. The extracted figures come from ``signoff sim signoff/leaf.toml BENCH --corner C``; pm_core comes from
``signoff run signoff/leaf_amp.toml``, whose stability deck is the same.

==============================  =========  ========  ========  ========  ========  ========
Row                             Netlist    tt        ss_cold   ss_hot    ff_cold   ff_hot
==============================  =========  ========  ========  ========  ========  ========
settle_fast (<= 1.4 mV)         extracted  0.770     0.256     0.447     0.659     0.934
\                               schematic  0.963     0.251     1.38      0.82      1.13
wakeup (<= 1.4 mV)              extracted  0.347     0.253     0.319     0.181     0.086
\                               schematic  0.92      0.249     0.858     0.294     0.067
pm_core, pm_fast (>= 55 deg)    extracted  67.8      73.1      67.3      62.4      52.97
\                               schematic  68        71.5      68.6      62.4      55.6
pm_slow (>= 55 deg)             extracted  75.0                                    72.5
\                               schematic  78.2      79.7      79.2      75.8      75.1
ugf_spread (<= 20 %)            extracted  21.6                                    36.5
\                               schematic  26        20.1      32.1      24.2      39.1
==============================  =========  ========  ========  ========  ========  ========

The phase margin at ff_hot    misses on the extracted core. Its lowest point is near mid-supply
(1.9 V). The extracted wiri   ng puts 109 fF on X1, 83 fF on X2, 72 fF on Y1, 52 fF on Y2, 94 fF on
OUT and 24 to 53 fF on A to    D. Of the 83 fF on X2, 51 fF go to the supplies (36 fF of them to VDD,
over the n-well) and about    7 fF each to X1, TN, BP2 and C. The ff_hot stability deck was also rerun by hand at 1.85 V, with capacitors taken out of the
extracted netlist. The marg   in was 53.4 deg with every capacitor in place and 58.7 deg with none.
With only the capacitors on    X2 out it was 55.1 deg; on B, 54.6 deg; on Y1, 54.2 deg. In the
layout, narrower signal tra   cks, shields set back from the spines and spread risers took 0.9 deg
back (52.0 to 52.97 deg at    the lowest point). The remaining 2 deg is left to the circuit.
