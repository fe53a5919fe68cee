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
  at each end, and right of it in the same row the range switches XMS1, XMS3 and XMS6, the NMOS
  tail, the divider switches XMR, XMRF and XMRE and the control inverters; the bottom mirror
  XM11/XM12 interdigitated in the same way, with D's clamp XMD8 at its left end; the class-AB
  control, output NMOS and the cascodes XM9/XM10 as alternating, mirrored two-finger islands with a
  dummy island at each end.
* One n-well: the class-AB control, output PMOS and the cascodes XM7/XM8; the top mirror XM5/XM6,
  with the BP3 diode XMCP and its clamp XMD4 at its left end and XM5D at its right; the PMOS input
  pair in its steering pair, and right of it the range switches XMS2, XMS4 and XMS5, the PMOS tail,
  the fast divider's switch XMRT, inverters and clamps.
* The Miller resistors, then the four cap_cmim, OUT on every top plate: XCM1 and XCM2 (on R1 and
  R2) next to the spines, then the slow range's XCM3 and XCM4 (on M1 and M2).

Each row has a channel of tracks under it (gates) and over it (contact strips). A net that leaves
its row runs on a Metal3 spine left of the rows. Grounded Metal3 shields stand between the input,
folding and output spines, 1 um from them. The class-AB nodes A to D rise on their own Metal3 lines
over the left ends of the class-AB rows. The capacitor plates come down to Metal4 tracks. Every
port is labelled on its Metal3 spine.

The hold node
-------------

INP runs on one Metal3 spine, between two grounded shields, from the NMOS input row's gate channel
up to the PMOS input row's, and in each of these channels on the track nearest the row, from the
spine to the pair in the middle of the array. Under that track lies a VSS track the length of the
row, and only then TN (or TP), INN and REF, so that no node that moves after the sampling edge runs
beside INP: its neighbours are the shields, the row's tie and the VSS track. Other tracks and spines
only cross it, on another metal.

At the second iteration's sizes the rows run up to 130 um (the top mirror's 48 fingers of 10 um),
and the input pairs' arrays, with their shorter fingers, take 74 um (NMOS) and 40 um (PMOS). The NMOS
and PMOS tails with their switches, inverters and clamps, which had rows of their own between the
two input rows, now fill that length right of the input pairs, so INP's spine crosses four rows
(bottom mirror, class-AB NMOS, class-AB PMOS, top mirror) instead of six. The range switches sit
next to the arrays, since X1 and Y1 run to them. XMCP and XMD4 at the top mirror's left end keep
BP3's tracks off the array's length, and XMD8 at the bottom mirror's left end does the same for D's
strip track.

Coupling from INP in the extracted core (fF), summed from the C lines of
``build/extracted/leaf_amp.spice`` as ``signoff extract signoff/leaf_amp.toml`` writes it on
commit 21ee316:

=====  =====  =====  =====  =====  =====  =====  =====  =====
TN     TP     X1     Y1     INN    REF    VDD    VSS    all
=====  =====  =====  =====  =====  =====  =====  =====  =====
0.71   0.80   0.61   0.71   1.20   2.47   5.2    33.9   46
=====  =====  =====  =====  =====  =====  =====  =====  =====

Neither INP's tracks nor its spine run beside TN, TP, X1 or Y1, so we take these couplings to come
from the pairs' own fingers (contact strips beside the gates) and the crossings. The first iteration's core
with the shield had 1.3 fF to TN and 1.8 fF to TP (LEAF design failure notes, "Hold-node tracks
beside the pairs' tails").

Loop nodes
----------

The tracks of the loop's nodes are kept light: the folding nodes X1, X2, Y1, Y2 and OUT run on
Metal4 in every channel, reached from the contact strips through stacked vias, and they, the
class-AB nodes A, B and C and the PMOS cascode gate line BP3 keep an empty track's room on each
side. BP3's spine has an empty place on each side too. All other tracks are Metal2.

Ties
----

Each transistor row has a tie along both sides of its diffusions (ptap1 under NMOS, ntap1 1 um
wide under PMOS for NBL.a), and another tie lies between the rows. Pins cross the ties on Metal2.
The script stops if two tie centres are more than 15 um apart. The largest gap is 14.5 um, across
the channel over the class-AB NMOS row, the fullest; two empty tracks between the loop nodes'
Metal4 tracks there would make it 15.1 um, so they keep one. The strip channels over the two input
rows, which now hold the tails' tracks too, span 13.7 um. The kit's rules LU.a and LU.b allow 20 um
from a tie, and signoff's DRC runs them.

Sizes
-----

Every device's W, L and finger count is in the tables at the top of the script. W and L follow the
schematic. The finger count is the layout's own: a multiple of 4 where a pair is split about a
row's centre, and no finger wider than 10 um on the 10 nm grid.

==================  ================  ==========  ========================================
Devices             W / L (um)        fingers     schematic ng, and why the layout differs
==================  ================  ==========  ========================================
XMN1, XMN2          14.4 / 1.8        4 of 3.6    2; split about the centre
XMN3, XMN4          43.2 / 1.8        12 of 3.6   6; the pair's finger width
XMP1, XMP2          25.6 / 0.8        4 of 6.4    4
XMP3, XMP4          76.8 / 0.8        12 of 6.4   12
XM5, XM6            240 / 2           24 of 10    24
XM7, XM8            160 / 0.5         16 of 10    16, as two-finger islands
XM11, XM12          100 / 2.5         16 of 6.25  10; 100 um in a multiple of 4 on the grid
XM9, XM10           80 / 0.5          8 of 10     8, as two-finger islands
XMN5                36 / 2            8 of 4.5    4; keeps the NMOS input row 4.5 um tall
XMRF, XMRE          8 / 0.6           2 of 4      1; the same
XMP5                72 / 2            12 of 6     8; no taller than the PMOS pair's 6.4 um
XMRT                16 / 0.5          4 of 4      1; the same
XMCP                9 / 2.8           1 of 9      4; short in the widest row
==================  ================  ==========  ========================================

XM5D (6/2), XMCN (1/4), XM29 (2.5/2.5), the Miller resistors (rppd 0.5 by 3.6 um), the Miller
capacitors XCM1 and XCM2 (17.7 um square) and the slow range's XCM3 and XCM4 (11.4 um square)
follow the schematic. LVS sums parallel fingers.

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

The figures in this section are from the first iteration's core (the layout and circuit of commit
7429464) and were not re-run at the present sizes; they are why the rules in Loop nodes were kept.

The follower's least phase margin at ff_hot lay where the input pairs hand over, near 1.9 and
2.1 V. It was taken by hand from the stability deck's fast-range loop (double injection at OUT) at
1.85 to 2.15 V, on the extracted netlist and on copies of it with some wiring capacitors taken out.
Taking out all of a net's wiring capacitors, from 60.03 degrees (the Metal4 step below), gave:
X2 61.14, B 61.07, C 60.55, BP3 60.55, INN 60.46, A 60.43, Y1 60.38, X1 60.32, OUT 60.26. BN2's
wiring helped: without it the margin was 57.82 degrees, without its 25 fF to VSS alone 59.21. BP3's
hurt: without its 68 fF to VDD alone the margin was 60.50 degrees. X1, Y1 and OUT weighed less
than X2: in that circuit X1 and Y1 each carried a slow-range Miller capacitor (0.3 pF) parked at a
rail in the fast range, and OUT the 2 pF load.

The layout steps and the least margin of each, same deck:

==================================================================  ======
Step                                                                deg
==================================================================  ======
Drawn to the first iteration's schematic, every track on Metal2     59.39
An empty track's room on each side of X1, X2, Y1, Y2 and OUT        59.72
The same for A, B and C                                             59.81
XCM4 (then on Y1) first in the capacitor row, next to the spines    59.88
X1, X2, Y1, Y2 and OUT on Metal4 in every channel                   60.03
Room around BP3 on its spine and in its channels                    60.17
==================================================================  ======

Two steps were tried and not kept: shields 1.6 um from the spines, after the second step (59.72 to
59.50 degrees, lower at 2.1 V, as every row's tracks grow by 8 um), and two empty tracks between
the Metal4 loop tracks, after the fifth (0.04 degrees more, and a 15.1 um tie gap).

Wiring capacitance in the extracted core (fF): the first iteration's first and last step, as
recorded with commit 7429464, and the present core, summed from the C lines of
``build/extracted/leaf_amp.spice`` (``signoff extract signoff/leaf_amp.toml`` on commit 21ee316):

==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Core        X1     X2     Y1     Y2     OUT    A      B      C      D      BP3
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
first       110    83     73     52     98     52     34     24     53     119
last        86     65     53     42     88     52     33     24     54     87
present     113    101    77     62     73     63     39     35     125    83
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

X1 and X2 grow with the top mirror and the PMOS cascodes, each twice as wide as before, whose rows
and drain strips are longer; X1 and Y1 also reach the range switches beside the input pairs, and
OUT no longer does. D is the gate line of the bottom mirror's 32 fingers of 2.5 um length, 97 fF
of it to VSS. BP3 keeps its first-iteration load, as XMCP and XMD4 sit at the top mirror's left end.

Checks
------

``signoff run signoff/leaf_amp.toml -j 2`` on commit 21ee316 ended SIGNOFF PASS: no violation in
the kit's main and maximal DRC decks (density and antenna rules are not run), LVS match, 42,387
um^2 (179.2 by 236.5 um), pm_core met at every corner, and the planted fault ``spine_via_level``
(a Via2 where the Metal4 tracks need a Via3) failed LVS. The planted circuit fault
``pmos_pair_one_drain`` applies to schematic and script alike; on a copy of commit d7a54d2 (the
same PMOS input row) with the patch applied, the layout built (``python3 layout/leaf_amp.py
build/gds/leaf_amp.gds``, the command of ``make layout``) and ``signoff sim signoff/leaf.toml
function --corner tt`` read a held error of 3200 mV, the output at the low rail, and held_tt missed.

The stability deck on the extracted core, from the same run (pm_fast is the pm_core row; pm_slow
and ugf_spread are printed by the deck, and ugf_spread's limit belongs to the whole circuit's
configuration):

==============================  ========  ========  ========  ========  ========
Row                             tt        ss_cold   ss_hot    ff_cold   ff_hot
==============================  ========  ========  ========  ========  ========
pm_core (>= 55 deg)             67.97     72.90     68.91     63.24     60.48
pm_slow (deg)                   65.85     70.45     68.91     65.86     62.67
ugf_spread (%)                  28.4      31.5      29.4      35.3      33.5
==============================  ========  ========  ========  ========  ========

The least fast-range margin lies at 1.55 to 1.9 V, near the pairs' hand-over. The schematic, with no
wire loads, gave pm_fast 61.41 degrees, pm_slow 66.76 and ugf_spread 37.0 % at ff_hot
(``signoff sim signoff/leaf_amp.toml stability --corner ff_hot --schematic`` on commit 21ee316),
so the wiring takes 0.93 degrees of the fast range's margin there and 4.1 of the slow range's.
No other bench was run on the present core; the settling, offset and spectrum figures of the
whole circuit on it are not in this note.
