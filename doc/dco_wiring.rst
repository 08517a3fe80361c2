..
   ------------------------------------------------------------------------
   dco_wiring.rst  top-level wiring allowance of the ring nodes
   ------------------------------------------------------------------------

==================================
Oscillator wiring allowance
==================================

1. Design
=========

The oscillator has no layout yet, so the sizing adds an allowance for the
top-level wiring of each ring node (N1 to N5). ``blocks/dco/wiring.py``
computes it in three steps. The cells are placed from their outlines, each
node's route is estimated from the pins that it joins, and the route length
is multiplied by the extracted capacitance per um of the project's routed
samples. ``allowance(dco_netlist, gds_folder)`` returns the result in fF for
each node.

The node-to-cell connections come from the subckt ``dco`` of the xschem
netlist (``build/netlist/dco.spice``). The outlines and pin boxes of the
stage and bank cells are read from their built layouts
(``build/gds/{cell}.gds``), where each port is a labelled pin shape. Kit
devices in the top level (the VCTRL varactor, the base MIMs and the buffer
transistors) are drawn in memory by the library's own generators at the
netlist's sizes. The varactor's fingers on the same nets are drawn as one
device in its p-tap ring, as in the fine bank, and the buffer's four
transistors, which share the internal net B1, are placed side by side as one
block.

The figures below were made from the netlist and layouts that ``make all``
built at commit c5fa951, by ``python3 blocks/dco/wiring.py``. They follow
every new sizing, so this run must be repeated after ``sizes.toml`` or
``stage_sizes.toml`` changes.

2. Placement
============

The five stages form a row in ring order (X1 to X5), 1.6 um apart. That
spacing is nwell.2a rounded up to whole router tracks (0.4 um), because the
VCTRL varactor's well is not on VDD. Every other cell is a load and is placed
in one of four slots: the row above the stages, the row below, or either end
of the stage row. A load in the top or bottom row is mirrored so that its pin
on the node faces the stages, and it is moved as near as the row allows to
the x of the output pin of the stage that drives its node. Loads that want
the same place are spread about their mean. A load at an end of the stage
row is centred on the row's axis with its pin towards the stages.

Each channel between the stage row and a load row holds one track for every
signal net of the stages (N1 to N5 and EN) and the router's margin of three
tracks, so it is 3.6 um high. The outline adds the same margin of 1.2 um on
every side.

Every assignment of the four largest loads to the four slots is tried, and
the smaller loads then go one at a time to their best slot. The assignment
kept is the one with the least total spanning-tree length over the ring
nodes among those whose outline is inside 8000 um2. When none fits, the
smallest outline is kept and ``allowance()`` warns.

The placement that was found is given in the next table. Positions are the
lower-left corners of the cells' outlines, measured from the lower-left
corner of the outline of the whole oscillator.

========================  ============  =====  =======  ========  ========  =======  =======
Block                     Cell          Node   Slot     x (um)    y (um)    W (um)   H (um)
========================  ============  =====  =======  ========  ========  =======  =======
X1                        nand_stage    N1     stage    33.61     33.79     6.82     9.88
X2                        tg_stage      N2     stage    42.03     33.79     6.76     9.88
X3                        nand_stage    N3     stage    50.39     33.79     6.82     9.88
X4                        tg_stage      N4     stage    58.81     33.79     6.76     9.88
X5                        nand_stage    N5     stage    67.17     33.79     6.82     9.88
XC4                       coarse_bank   N4     top      33.71     47.27     56.75    28.98
XC2                       coarse_bank   N2     bottom   1.20      1.20      56.75    28.99
XF1                       fine_bank     N2     bottom   59.55     9.67      32.20    20.52
XCB1                      mim           N1     left     30.35     37.77     1.66     1.92
XCB5                      mim           N5     left     27.09     37.77     1.66     1.92
XMBN1+XMBN2+XMBP1+XMBP2   nfet, pfet    N5     left     15.57     36.71     9.92     4.03
XCV3_0..3                 varactor      N3     right    75.59     36.16     5.52     5.13
XCB3                      mim           N3     right    82.71     37.77     1.66     1.92
========================  ============  =====  =======  ========  ========  =======  =======

The outline is 92.95 by 77.46 um, or 7199 um2, inside the 8000 um2 of the
later layout issue. The remaining 800 um2 is for the code buses (C and F),
VCTRL, OUT and the supply straps, which this placement does not route.

3. Route lengths and allowance
==============================

A node's route joins one point in each pin that lies on it, taken as the
point of the pin box nearest the centre of all of the node's pins. Where a
cell has several pins on one port, the one nearest that centre is used,
since the cell joins them inside. The two buffer gates on N5 are separate
terminals. The length is the rectilinear Steiner tree over these points
(iterated 1-Steiner on the Hanan grid), which is the length of a tree of
horizontal met1 and vertical met2 as ``nilgiri.route`` draws it. Cells are
not treated as obstacles.

The lengths and allowances at 0.31543 fF/um (section 4) are listed below.

=====  =============================================  ============  ==============
Node   Terminals                                      Length (um)   Allowance (fF)
=====  =============================================  ============  ==============
N1     X1.Y, X2.A, XCB1 top plate                     11.16         3.52
N2     X2.Y, X3.A, XC2.N, XF1.N                       48.75         15.38
N3     X3.Y, X4.A, XCV3 gate, XCB3 top plate          31.98         10.09
N4     X4.Y, X5.A, XC4.N                              15.00         4.73
N5     X5.Y, X1.A, XCB5 top plate, two buffer gates   49.40         15.58
=====  =============================================  ============  ==============

N5 runs the length of the stage row back to X1, and N2 reaches both banks on
that node in the bottom row. A later layout can shorten N5 by interleaving
the stages (X1, X5, X2, X4, X3), which this estimate does not assume.

4. Capacitance per um
=====================

The figure is measured on the routed device rows of
``blocks/primitives/routed.py`` (cells ``routed_pair`` and ``routed_row6``
of ``signoff/primitives.toml``). ``python3 blocks/dco/wiring.py --measure``
runs ``signoff extract signoff/primitives.toml routed_pair routed_row6``,
sums the Cw lines of the extracted netlist that touch each routed signal
net, and divides the total by the nets' total drawn length. A net's length
is the merged area of its routed met1 and met2 over the wire width (0.26 um),
taken from the route objects of the same builders. The script first
requires that their met1, via1 and met2 equal the built GDS that signoff
extracts. The result is written to ``blocks/dco/wiring.toml``, which
``allowance()`` reads.

The run that wrote the committed file (commit b03e94e, signoff 1.6c) gave
the values below.

============  =====  ============  ============  ==========
Cell          Net    Length (um)   Wiring (fF)   fF per um
============  =====  ============  ============  ==========
routed_pair   A      8.34          3.160         0.379
routed_pair   X      12.58         3.523         0.280
routed_row6   N0     8.74          3.030         0.347
routed_row6   N1     9.14          3.567         0.390
routed_row6   N2     8.34          3.140         0.376
routed_row6   N3     9.54          3.201         0.335
routed_row6   N4     16.74         4.751         0.284
routed_row6   N5     17.54         4.321         0.246
============  =====  ============  ============  ==========

The figure is 0.31543 fF/um. Note that every sample net also joins the
metal of one drain and one gate, which the figure spreads over the route. A
line through the same eight nets gives 0.153 fF/um and 1.85 fF a net, which
is recorded in ``wiring.toml`` as ``[fit]``. The terminals of the oscillator's
nodes are already in the extracted cells, so the figure is about twice the
capacitance of the bare route and the allowance is on the high side by the
same factor. The pytest case ``test_committed_figure_matches_a_new_extraction``
repeats the extraction and requires the committed figure within 3 %.

5. Corner factors
=================

signoff extracts at nominal wiring, so a corner's run scales the extracted
wiring capacitance by one factor. ``corner_factors(tech_path)`` reads it from
the extract section of the kit's Magic technology file
(``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``). The nominal values are
under ``variants (),(orig),(si)``, the low corner under
``variants (hrlc),(lrlc)`` and the high corner under
``variants (hrhc),(lrhc)``. Only the area and perimeter capacitances to the
substrate (``defaultareacap`` and ``defaultperimeter``) of the layers that
the wiring uses are compared. ss_hot takes the largest high-to-nominal ratio
and ff_cold the least low-to-nominal ratio.

The ratios that ``python3 blocks/dco/wiring.py --factors`` printed are given
in the next table.

==========  =================  =================  ==================  ==================
Layer       Area, low          Area, high         Perimeter, low      Perimeter, high
==========  =================  =================  ==================  ==================
locali      0.792              1.344              0.877               1.155
metal1      0.784              1.385              0.848               1.222
metal2      0.800              1.343              0.863               1.219
metal3      0.825              1.318              0.879               1.156
metal4      0.865              1.271              0.883               1.156
==========  =================  =================  ==================  ==================

The factors are therefore as follows.

=========  ========
Corner     Factor
=========  ========
tt         1.0
ss_hot     1.3848
ff_cold    0.7836
=========  ========

The file's other capacitance statements range from 0.526 to 2.338 times
nominal (from the metal5 sidewall to the overlap of metal2 on metal1), and
the sidewall coupling of metal1 to metal4 falls at the high corner (0.70 to
0.86 times nominal).
The factor is therefore a bound on wire-to-substrate capacitance and not an
extraction at the corner. A missing file, a missing variant section or a
statement without a number raises an error.

6. Limits
=========

The allowance is an estimate for sizing and will be replaced by the
extraction of the drawn oscillator. The placement routes only the ring
nodes, ignores cells as obstacles and leaves the buses and supplies to the
remaining area. The per-um figure comes from short routes in dense rows,
where coupling to neighbouring nets is high, and it includes the terminals'
metal (section 4).
