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

* Substrate: the steering reference dividers, the slow range's XR2 and XR1 (41 kohm each) and beside
  them the fast range's XR4 and XR3 (11 kohm each), each lower resistor with its terminals down and
  the upper one over it with its terminals up; the NMOS input pair in the middle of its steering
  pair, in one diffusion, two-finger units in the order ABBA out from the centre and a dummy finger
  at each end; the NMOS tail, the divider switches XMR, XMRF and XMRE, control inverters and range
  switches; the bottom mirror XM11/XM12 interdigitated in the same way; the class-AB control,
  output NMOS and the cascodes XM9/XM10 as alternating, mirrored two-finger islands with a dummy
  island at each end.
* One n-well: the class-AB control, output PMOS and the cascodes XM7/XM8; the top mirror XM5/XM6
  with XM5D and the BP3 diode XMCP; the PMOS tail, the fast divider's switch XMRT, inverters,
  switches and clamps; the PMOS input pair in its steering pair.
* The Miller resistors, then the four cap_cmim: XCM4 (on Y1) next to the spines, XCM1, XCM2, XCM3.

Each row has a channel of tracks under it (gates) and over it (contact strips). A net that leaves
its row runs on a Metal3 spine left of the rows. Grounded Metal3 shields stand between the input,
folding and output spines, 1 um from them. The class-AB nodes A to D rise on their own Metal3 lines
over the left ends of the class-AB rows. The capacitor plates come down to Metal4 tracks. Every
port is labelled on its Metal3 spine.

The tracks of the loop's nodes are kept light (section Wiring of the loop nodes): the folding nodes
X1, X2, Y1, Y2 and OUT run on Metal4 in every channel, reached from the contact strips through
stacked vias, and they, the class-AB nodes A, B and C and the PMOS cascode gate line BP3 keep an
empty track's room on each side. BP3's spine has an empty place on each side too. All other tracks
are Metal2.

Ties
----

Each transistor row has a tie along both sides of its diffusions (ptap1 under NMOS, ntap1 1 um
wide under PMOS for NBL.a), and another tie lies between the rows. Pins cross the ties on Metal2.
The script stops if two tie centres are more than 15 um apart. The largest gap is 15.0 um, across
the 12.5 um fingers of the PMOS input row. The channel over the class-AB NMOS row, the fullest,
spans 14.5 um between its ties; two empty tracks between the loop nodes' Metal4 tracks would make
it 15.1 um, so they keep one. The kit's rules LU.a and LU.b allow 20 um from a tie, and
signoff's DRC runs them.

Sizes
-----

Every device's W, L and finger count is in the tables at the top of the script. W and L follow the
schematic. The finger count is the layout's own: a multiple of 4 where a pair is split about a row's
centre, so the input and steering pairs have 4 and 12 fingers where the schematic has ng of 3 and 9
(NMOS) or 10 and 30 (PMOS), and XMRT has two 8 um fingers, so that it is no taller than the
PMOS tail's. LVS sums parallel fingers.

A size change is made and checked in this order:

#. Edit the device's W, L (and fingers, if a row needs it) in the script's table, as in the
   schematic.
#. ``make layout``. The script stops if a pair no longer splits evenly, a finger leaves the 10 nm
   grid, or two ties lie more than 15 um apart.
#. ``signoff extract signoff/leaf_amp.toml`` (a few seconds). It names any device whose size
   differs between schematic and layout, and writes the extracted netlist.
#. ``signoff run signoff/leaf_amp.toml --only drc,lvs``, then the benches on the extracted core.

Wiring of the loop nodes
------------------------

The follower's least phase margin at ff_hot lies where the input pairs hand over, near 1.9 and
2.1 V. It was taken by hand from the stability deck's fast-range loop (double injection at OUT) at
1.85 to 2.15 V, on the extracted netlist and on copies of it with some wiring capacitors taken out.
Taking out all of a net's wiring capacitors, from 60.03 degrees (the Metal4 step below), gave:
X2 61.14, B 61.07, C 60.55, BP3 60.55, INN 60.46, A 60.43, Y1 60.38, X1 60.32, OUT 60.26. BN2's
wiring helps: without it the margin was 57.82 degrees, without its 25 fF to VSS alone 59.21. BP3's
hurts: without its 68 fF to VDD alone the margin was 60.50 degrees. X1, Y1 and OUT weigh less than
X2: X1 and Y1 each carry a slow-range Miller capacitor (0.3 pF) parked at a rail in the fast range,
and OUT the 2 pF load.

The layout steps and the least margin of each, same deck:

==================================================================  ======
Step                                                                deg
==================================================================  ======
Drawn to the current schematic, every track on Metal2               59.39
An empty track's room on each side of X1, X2, Y1, Y2 and OUT        59.72
The same for A, B and C                                             59.81
XCM4 (on Y1) first in the capacitor row, next to the spines         59.88
X1, X2, Y1, Y2 and OUT on Metal4 in every channel                   60.03
Room around BP3 on its spine and in its channels                    60.17
==================================================================  ======

Wiring capacitance in the extracted core, first and last step (fF):

==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Step        X1     X2     Y1     Y2     OUT    A      B      C      D      BP3
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
first       110    83     73     52     98     52     34     24     53     119
last        86     65     53     42     88     52     33     24     54     87
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

What is left on X2 is mostly the devices' own Metal1 (XM6's drain and XM8's source strips over
the n-well, 19 fF to VDD) and its spine (20 fF to VSS, to the shields and the substrate). Two steps
were tried and not kept: shields 1.6 um from the spines, after the second step (59.72 to 59.50
degrees, lower at 2.1 V, as every row's tracks grow by 8 um), and two empty tracks between the
Metal4 loop tracks, after the fifth (0.04 degrees more, and a 15.1 um tie gap).

Checks
------

``signoff run signoff/leaf_amp.toml -j 2``: no violation in the kit's main and maximal DRC decks
(density and antenna rules are not run), LVS match, 39,143 um^2. The planted fault
``spine_via_level`` (a Via2 where the Metal4 tracks need a Via3) fails LVS. The planted circuit
fault ``pmos_pair_one_drain`` applies to schematic and script alike; run on its own at tt, it
read a held error of 3198 mV in the function bench.

The extracted core's figures: settle_fast from ``signoff sim signoff/leaf.toml settle_fast --corner
C``, pm_fast, pm_slow and ugf_spread from ``signoff sim signoff/leaf.toml stability --corner C``,
pm_core from ``signoff run signoff/leaf_amp.toml -j 2``, whose stability deck is the same. The
other blocks are simulated from their schematics.

==============================  ========  ========  ========  ========  ========
Row                             tt        ss_cold   ss_hot    ff_cold   ff_hot
==============================  ========  ========  ========  ========  ========
settle_fast (<= 1.4 mV)         0.591     0.493     0.773     0.793     0.443
pm_core (>= 55 deg)             75.7      80.5      74.5      71.4      60.17
pm_fast (>= 55 deg)             75.7                74.5      71.4      60.17
pm_slow (>= 55 deg)             76.2                76.5      75.0      74.2
ugf_spread (<= 20 %)            23.1                29.5      26.1      34.7
==============================  ========  ========  ========  ========  ========

The schematic, with no wire loads, gave settle_fast 0.48 mV at tt and 0.39 mV at ss_hot, and
pm_fast 61.5 degrees at ff_hot and 70.3 at ff_cold (LEAF design failure notes, "Slow tail from the
cascode gate line" and "Phase margin where the pairs hand over"). The wiring takes 1.3 degrees of
the margin at ff_hot; the design target of 60 degrees on the drawn core is met by 0.17. ugf_spread
misses as on the schematic, for the reason kept with the open items.
