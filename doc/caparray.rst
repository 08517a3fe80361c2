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

The unit pitch is set by Magic's capm.11 rule, 1.34 um from a capm to
unrelated met3, which gives 3.08 by 3.35 um for a 1.6 um capm. The switch,
its VSS line and six met2 tracks (five bit lines and a tie-off) fit under the
unit's own plates. Top plates join on met4 straps along the rows and met4
half-spines at every column edge, and one spine carries the node up to a via
stack and the met2 port above the array. Bit lines run down every core
column to met1 bit buses below the array, where the gate ports lie. A p-tap
ring on VSS encloses the whole array and every row's VSS line ends on it.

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
figures below are from ``signoff sim signoff/primitives.toml caparray``.

=========  =========  =========  ==========  ==========  ============
Corner     LSB (fF)   MSB (fF)   code 0 (fF) ratio (%)   open (%)
=========  =========  =========  ==========  ==========  ============
tt         4.931      79.26      57.63       +0.47       -1.96
ss_hot     6.297      101.16     60.27       +0.41       -1.66
ff_cold    3.791      60.99      54.69       +0.54       -2.33
=========  =========  =========  ==========  ==========  ============

The ratio column is the row caparray_ratio, MSB over 16 LSB less one, whose
limit is 1 %. As a hand check, a unit with 6.16 fF of MIM (MIM capacitor unit,
section 2), 0.48 fF of extracted top-to-bottom wiring and about 2.4 fF from
its bottom plate to ground switches Cm^2/(Cm + Cg) = 6.64^2/9.04 = 4.88 fF,
within 1 % of the LSB figure at tt.

4. Floating bottom plates
=========================

The open column gives the same ratio with the other bits open (codes 0, 1
and 16). An open unit's bottom plate floats, and Magic extracts about
0.1 fF of sidewall coupling from it to each neighbouring bottom plate across
the 1.2 um gap. When a bit closes, the floating plates beside it see that
coupling go to ground, and their series capacitance rises. The LSB sits in
the middle of the core with four open neighbours, while the MSB units,
which never share an edge, average 3.25. The open ratio is therefore about
2 % low. An earlier placement with the MSB in clusters gave -4.2 % open at
tt. With the couplings between bottom plates deleted from that extracted
netlist, the same bench gave -1.0 %, which located the cause.

The interaction is a property of the placement and of the codes around a
step, so it is judged where it matters, in the oscillator's coarse steps
(rows coarse_monotonic and fine_overlap). A guard between the plates is not
possible under capm.11, and doubling the gap would cut the coupling to
0.57 of its value (Magic's met3 sidewall term falls as 1/(gap + 0.4 um)) at
1.9 times the area.
