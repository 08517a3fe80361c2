..
   ------------------------------------------------------------------------
   fine_bank.rst  layout and N wiring of the fine varactor bank
   ------------------------------------------------------------------------

=====================
Fine varactor bank
=====================

1. Design
=========

The fine bank (cell ``fine_bank``) trims the oscillator on ring node N2. It
holds five binary bits of ``cap_var_lvt`` with their gates on N. Bit k is
2^k times the LSB width (``fine.varactor`` in ``blocks/dco/sizes.toml``),
drawn in fingers of at most 4 um, which at the present 2.45 um gives 2^k
fingers of the LSB and 31 in all. The n-well W_k of bit k is driven by an
inverter from F[k] whose devices are ``fine.nmos`` and ``fine.pmos`` times
2^k.
``blocks/dco/banks.py`` draws the cell in three rows.

* The five varactors stand side by side in bit order, their n-wells 1.27 um
  apart (nwell.2a), and are placed so that their met1 gate buses lie on one
  line. Four 0.14 um met1 bridges across the well gaps join the buses into
  the N spine, and nothing else is drawn on N. The well buses lie along the
  bottom of the row, away from N. One p-tap ring on VSS holds the row.
* The five NMOS drivers lie below in a p-tap ring whose top side is the
  varactor ring's bottom side.
* The five PMOS drivers lie 0.4 um further down in an n-tap ring on VDD.

Each driver sits under its own varactor, so W_k is a straight met2 run from
the PMOS drain through the NMOS drain up to the varactor's well bus, and F[k]
is a met2 run from the NMOS gate through the PMOS gate down to the port at
the lower edge. No well or gate run comes near N. The varactor ring's top
side is drawn 1.5 um further off than the library's 0.14 um clearance
(``N_CLEARANCE``), because at 0.14 um its VSS band couples about 2.1 fF to N.

The outline is 36.74 by 17.29 um, or 635.2 um2. The previous layout, with
five slices side by side and its nets joined by ``nilgiri.route``, was
44.95 by 18.99 um, or 853.6 um2.

2. Ports
========

The cell has the following ports, all labelled in the top cell.

=======  =======  ===================================  ===============================
Port     Layer    Place                                Function
=======  =======  ===================================  ===============================
N        met1     the spine, inside the varactor ring  ring node, every varactor gate
F[k]     met2     lower edge, over the n-tap ring      code bit k, F[4] is the MSB
VDD      met1     lower side of the n-tap ring         PMOS sources and their well
VSS      met1     left side of the NMOS ring           rings, NMOS sources, substrate
=======  =======  ===================================  ===============================

3. Wiring of N
==============

The next table gives N's wiring capacitors (the Cw lines on N) by net, from
``signoff extract signoff/dco.toml fine_bank``. The previous layout is the
one that ``make all`` built at commit 31d191c, and the present one is built
from commit 46989d8 with the same ``sizes.toml``.

============  ================  ================
Net           31d191c (fF)      46989d8 (fF)
============  ================  ================
VSS           10.20             4.41
W0            0.88              0.25
W1            1.69              0.51
W2            2.23              1.02
W3            3.28              2.03
W4            4.68              4.05
F[k], VDD     0.00              0.03
total         22.97             12.30
============  ================  ================

The bank's own capacitance at both end codes moved by the same amount. The
next table is from ``signoff sim signoff/dco.toml finebank --corner C`` on
the two layouts. The swing from F=0 to F=31 is unchanged.

=========  ===========  ===========  ===========  ===========
Corner     F=0 before   F=0 now      F=31 before  F=31 now
=========  ===========  ===========  ===========  ===========
tt         82.23 fF     71.57 fF     151.54 fF    140.88 fF
ss_hot     77.17 fF     66.51 fF     126.66 fF    116.04 fF
=========  ===========  ===========  ===========  ===========

Most of what is left belongs to the varactor cells as ``device.varactor``
draws them. Their gate buses, poly bars and contacts over their own wells
give 0.25 fF a finger to the well, and the fringe past the well's edge gives
roughly 0.12 fF a finger to the substrate, together about 11.7 fF. The
bridges add about 0.55 fF, which is 0.09 fF for each um of bridge, found by
widening every well gap by 1 um in a trial layout. The ring's top side at
1.5 um adds 0.04 fF against the same row with the side 3 um off.

A further 2.35 fF could be saved in the library. A trial layout without the
varactor cells' met1 gate buses and gate mcons, where the li strip that
already joins each cell's gate contacts carries N and the bridges are on li,
extracted at 9.95 fF. It was not checked for DRC, and it raises the
resistance along the largest bit's gate row to that of a 13 um li strip.

Note that the cell's total wiring (signoff's figure ``fine_bank.wiring_fF``)
rose from 69.0 to 86.5 fF. Of this, 32.7 fF lies between VDD and VSS, which
is the n-tap ring's well over the substrate, and none of it is on N.

4. Verification
===============

``signoff run signoff/dco.toml --only drc,lvs,pex`` passes lvs and pex for
the cell. DRC gives only the 31 licon.16 items of the varactor gates, one
for each finger, which are listed in ``signoff/pending`` as a tool fault.

``tests/test_banks.py`` builds the cell, extracts it with ``signoff
extract`` against its own netlist and fails when the extraction fails or
when N's wiring passes one of the bounds below. The bounds are counted in
varactor fingers, so that a new LSB width from ``size.py`` does not trip
them. With the present sizes N has 0.397 fF a finger, and trial LSB widths
of 1.5 and 3.5 um give 0.413 and 0.412 fF a finger. The layout of 31d191c
had 0.74 fF a finger, and the present row with its ring at the usual
clearance 0.47 fF, so both fail.

===============================  =====================================
Check                            Bound
===============================  =====================================
all of N's wiring                0.42 fF for each varactor finger
N to W_k                         0.30 fF for each finger of bit k
N to nets other than VSS, W_k    0.1 fF in all
===============================  =====================================

The same file checks that every varactor and NMOS driver lies inside a
closed p-tap ring and every PMOS driver inside a closed n-tap ring.
