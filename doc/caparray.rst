..
   ------------------------------------------------------------------------
   caparray.rst  common-centroid binary capacitor array
   ------------------------------------------------------------------------

==================================
Common-centroid capacitor array
==================================

1. Design
=========

``caparray.array`` draws a bank of 2**bits - 1 switched MIM units in a core of
2**bits places, with one spare, inside a complete ring of dummy units. Bit b
holds 2**b units. Every unit is a ``cap_mim_m3_1`` whose top plate is on the
common node and whose bottom plate is tied to VSS by its own NMOS switch. All
units are drawn from one unit cell, so the switch, the bottom-plate stub and
the top-plate strap are the same in every unit, and a bit's wiring grows with
its weight. Only the via1 that joins a unit's gate bus to its bit line moves
from unit to unit. The spare is wired as a unit with its gate on VSS, so the
met4 straps run unbroken along every core row. Dummies have both plates and
all four switch terminals on VSS.

The unit's height is set by Magic's capm.11 rule, 1.34 um from a capm to
unrelated met3, and its width by that rule and a channel of five met2 bit
lines, which begins 0.4 um to the right of the bottom plate's met3. This
gives 4.84 by 3.35 um for a 1.6 um capm. The switch and its VSS line lie
under the unit's plates, and so does the tie-off track of a spare or a
dummy; the bit lines keep out from under the plates, because an open unit's
bottom-plate capacitance stays on the top node in series with the MIM. Top
plates join on met4 straps along the rows and one met4 spine at the centre
column, which carries the node up to a via stack and the met2 port above
the array. Bit lines run down every core column to met1 bit buses below the
array, where the gate ports lie. A p-tap ring on VSS encloses the whole
array and every row's VSS line ends on it.

The array has the following ports.

=========  =======  ==============================================
Port       Layer    Function
=========  =======  ==============================================
TOP        met2     common node, every active top plate
C[b]       met1     gates of bit b, from C[4] (MSB) to C[0]
VSS        met1     the ring, sources, bodies and dummies
=========  =======  ==============================================

2. Placement
============

The MSB takes one colour of a checkerboard over the core, so no two MSB units
share an edge. The other places are filled in pairs that are point-symmetric
about the centre. The pair nearest the centre holds the LSB and the spare,
and each further pair goes to the bit that is furthest behind its share. Every
bit of two or more units therefore has its centroid exactly at the centre, and
the LSB lies 0.71 pitch from it. The 5-bit core is shown below with the MSB
row first (d is a dummy, s the spare).

::

   d  d  d  d  d  d  d  d  d  d
   d  3  4  3  4  2  4  3  4  d
   d  4  1  4  s  4  3  4  2  d
   d  2  4  3  4  0  4  1  4  d
   d  4  3  4  2  4  3  4  3  d
   d  d  d  d  d  d  d  d  d  d

3. Measured ratio
=================

The caparray bench drives the top node of six copies of the extracted
5-bit sample (``caparray_5b_1p6``, 1.6 um units, 0.42/0.35 um switches) at
1 MHz and reads the capacitance from the AC current. A bit's capacitance is
what it adds when its switches close, with every other bit closed. The
figures below are those that the caparray bench printed in the clean-clone
CI run (``.ci/run``) of commit f852e51 on 2026-12-26, in the logs of
``signoff run signoff/primitives.toml``.

=========  =========  =========  ==========  ==========  ============
Corner     LSB (fF)   MSB (fF)   code 0 (fF) ratio (%)   open (%)
=========  =========  =========  ==========  ==========  ============
tt         5.248      83.56      48.12       -0.48       -2.48
ss_hot     6.643      105.90     50.07       -0.36       -2.05
ff_cold    4.077      64.81      45.94       -0.65       -3.01
=========  =========  =========  ==========  ==========  ============

The ratio column is the row caparray_ratio, MSB over 16 LSB less one, whose
limit is 1 %. As a hand check at tt, the LSB unit of the extracted sample
has 6.16 fF of MIM (*MIM capacitor unit*, section 2) and 0.45 fF of
top-to-bottom wiring, so Cm = 6.61 fF. Its bottom plate carries 1.33 fF of
extracted wiring to the bit lines, VSS and the neighbouring plates, which
are closed, and about 0.35 fF of the switch's drain junction and gate
overlap by the kit's tt parameters (area 0.145 fF, sidewalls 0.10 fF,
overlap 0.10 fF), so Cg = 1.68 fF. It switches
Cm^2/(Cm + Cg) = 6.61^2/8.29 = 5.26 fF, within 0.5 % of the LSB figure at
tt. The extraction was read from ``signoff extract signoff/primitives.toml
caparray_5b_1p6`` at commit f852e51.

4. Floating bottom plates
=========================

The open column gives the same ratio with the other bits open (codes 0, 1
and 16). An open unit's bottom plate floats, and Magic extracts 0.100 fF of
sidewall coupling from it to the neighbouring bottom plate above and below,
across the 1.2 um gap, and 0.052 fF to the plate on either side, across the
2.96 um gap that holds the bit-line channel. When a bit closes, the
floating plates beside it see that coupling go to ground, and their series
capacitance rises. The LSB sits in the middle of the core with four open
neighbours and 0.305 fF of such coupling, while the MSB units, which never
share an edge and border dummies at the core's edge, average 3.25 open
neighbours and 0.242 fF. This is the likely cause of the open ratio's
shortfall of 2.05 to 3.01 % in the table. On an earlier generator, with
the MSB in clusters and the bit lines under the plates, deleting the
couplings between bottom plates from the extracted netlist took the open
ratio at tt from -4.2 % to -1.0 %; that test has not been repeated on the
present layout.

The interaction is a property of the placement and of the codes around a
step, so it is judged where it matters, in the oscillator's coarse steps
(rows coarse_monotonic and fine_overlap). A guard between the plates is not
possible under capm.11, and doubling the 1.2 um gap between rows would cut
that coupling to 0.57 of its value (Magic's met3 sidewall term falls as
1/(gap + 0.4 um)) at 1.36 times the area.
