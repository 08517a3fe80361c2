..
   ------------------------------------------------------------------------
   dco_wiring.rst  top-level wiring allowance of the ring nodes
   ------------------------------------------------------------------------

==================================
Oscillator wiring allowance
==================================

1. Design
=========

The sizing was done before the oscillator had a layout, so it adds an
allowance for the top-level wiring of each ring node (N1 to N5).
``blocks/dco/wiring.py`` places the cells from their outlines and estimates
the length that the project's router would draw for each node. That length
is the Steiner tree over the node's pins plus a router overhead for every
pin. It is multiplied by the extracted capacitance per um of the project's
routed samples, and the overhead is measured on the same samples.
``allowance(dco_netlist, gds_folder)`` returns the result in fF for each
node, and ``corner_factors()`` gives the scale of the wiring at the extreme
corners.

The node-to-cell connections come from the subckt ``dco`` of the xschem
netlist (``build/netlist/dco.spice``). The outlines and pin boxes of the
stage and bank cells are read from their built layouts
(``build/gds/{cell}.gds``), where each port is a labelled pin shape. Kit
devices in the top level (the VCTRL varactor and the buffer transistors) are
drawn in memory by the library's own generators at the netlist's sizes. The
varactor's fingers on the same nets are drawn as one device in its p-tap
ring. The buffer's four transistors share the internal net B1 and are placed
side by side as one block, with the two input devices on N5 next to each
other.

Because the placement follows the netlist and the layouts, the figures in
sections 2 and 3 change with every sizing. They were made by
``python3 blocks/dco/wiring.py`` at commit bf0f12b, on the build that
``make all`` reported up to date at that commit. The run must be repeated
after ``sizes.toml``, ``stage_sizes.toml`` or a cell generator changes.

2. Placement
============

2.1 Stages
----------

The five stages are placed in one row or in two rows that face each other.
The search tries 26 arrangements: the straight row in ring order, five
folded rows that take the ring from both ends in turn (X1 X5 X2 X4 X3 and
its rotations), and 20 pairs of rows in which the ring runs out along the
upper row and back along the lower one. Stages in a row are 1.6 um apart.
That spacing is nwell.2a rounded up to whole router tracks (0.4 um), because
the VCTRL varactor's well is not on VDD and the same spacing is kept between
loads. A stage can be mirrored about its vertical axis, which moves its
pins to the other side of the cell, and the mirrors are searched along with
the placement.

2.2 Loads
---------

Every other cell is a load on the node that it joins. A load can be turned
to any of its eight orientations and is moved so that its pin on the node is
as near as possible to the pins already on that node. The candidate
positions line a pin up with one of those pins, put the load against a
placed cell at its clearance, or line it up with an end of the cell that it
faces.

The clearances are given in the next table.

==============================  ==========  ================================================
Between                         Gap (um)    Reason
==============================  ==========  ================================================
Stage and stage in a row        1.6         nwell.2a on whole tracks
Stage row and stage row         3.6         one channel
Stage and load                  3.6         one channel
Load and load                   1.6         nwell.2a on whole tracks
Cells and outline               1.2         the router's margin of three tracks
==============================  ==========  ================================================

A channel holds one track for every signal net of the stages (N1 to N5 and
EN) and the router's margin of three tracks. Every load must face the stages
across no more than one channel, or face a load on its own node that does.
A load may therefore stand behind a load on the same node, whose route it
shares, but never behind a load on another node. Its route would then cross
that node's bank and couple the two ring nodes.

2.3 Search
----------

For every arrangement the stage mirrors are first set for the shortest ring
over the stages alone. The loads are then placed one at a time, largest
first, and the three largest are also placed in every other order. After
each load the four best partial placements are kept, ranked by total
spanning-tree length and then by area. The eight best finished placements
are refined by moving each load alone to its best position and by trying
each single stage mirror, for as long as the result improves. The kept
placement is the best of these by the following ranks, in order:

#. outline inside 8000 um2,
#. fewest loads that face neither the stages nor a load on their own node,
#. least total Steiner length over N1 to N5,
#. least longest Steiner length,
#. least area.

When no placement fits, the smallest outline is kept and ``allowance()``
warns.

2.4 Result
----------

The placement found on the build of section 1 is given in the next table.
Positions are the lower-left corners of the cells' outlines, measured from
the lower-left corner of the outline of the whole oscillator. Row 1 is the
upper stage row. Orientations are named as in KLayout, so R180 is a half
turn, R90 a quarter turn anticlockwise and M90 a mirror about the vertical
axis.

========================  ============  =====  =======  ======  ========  ========  =======  =======
Block                     Cell          Node   Place    Orient  x (um)    y (um)    W (um)   H (um)
========================  ============  =====  =======  ======  ========  ========  =======  =======
X1                        nand_stage    N1     row 2    M90     17.71     54.84     8.08     9.89
X2                        tg_stage      N2     row 2    R0      27.39     54.84     8.02     9.89
X3                        nand_stage    N3     row 2    R0      37.02     54.84     8.08     9.89
X4                        tg_stage      N4     row 1    M90     27.39     68.32     8.02     9.89
X5                        nand_stage    N5     row 1    M90     17.71     68.32     8.08     9.89
XC2                       coarse_bank   N2     bottom   R0      1.26      1.20      60.35    31.15
XC4                       coarse_bank   N4     top      R180    1.20      81.81     60.35    31.15
XF1                       fine_bank     N2     bottom   R0      13.06     33.95     36.74    17.29
XCV3_0..7                 varactor      N3     right    R90     39.02     68.32     4.79     8.92
XMBN1+XMBP1+XMBN2+XMBP2   nfet, pfet    N5     left     R180    4.20      70.70     9.92     4.03
========================  ============  =====  =======  ======  ========  ========  =======  =======

The upper row holds X5 and X4 and the lower row X1, X2 and X3. N1, N2 and
N4 join neighbours in a row, and N3 and N5 cross between the rows. XC4 lies
above the stages with its pin directly over the output of X4. The fine bank
lies below the stages with its N strip facing X1 to X3, and XC2 stands
behind it on the same node with its pin directly under the output of X2.
The varactor fills the end of the upper row above X3, and the buffer faces
X5 from the left.

The outline is 62.81 by 114.15 um, or 7170 um2, inside the 8000 um2 limit.
The remaining 830 um2 is for the code buses (C and F), VCTRL, OUT and the
supply straps, which this placement does not route.

3. Route lengths and allowance
==============================

A node's route joins one point in each pin that lies on it, taken as the
point of the pin box nearest the centre of all of the node's pins. Where a
cell has several pins on one port, the one nearest that centre is used,
since the cell joins them inside. The two buffer gates on N5 are separate
pins. The Steiner length is the rectilinear Steiner tree over these points
(iterated 1-Steiner on the Hanan grid), which is the shortest tree of
horizontal met1 and vertical met2 that ``nilgiri.route`` could draw. Cells
are not treated as obstacles.

The router draws more than the Steiner tree. It reaches every pin through
its own access stub and via1, keeps to its 0.4 um tracks and turns aside
for other nets. The route length of a node is therefore its Steiner length
plus 2.797 um for each of its pins, the overhead measured in section 4.2.
The allowance is the route length times 0.15271 fF/um (section 4.1).

The lengths and allowances on the build of section 1 are listed below. The
last column is the Steiner length alone times the same slope, for
comparison.

=====  ==================================  ====  ===========  ===========  ==============  ==============
Node   Pins joined                         Pins  Steiner      Route        Allowance       Steiner only
                                                 (um)         (um)         (fF)            (fF)
=====  ==================================  ====  ===========  ===========  ==============  ==============
N1     X1.Y, X2.A                          2     4.00         9.59         1.47            0.61
N2     X2.Y, X3.A, XC2.N, XF1.N            4     34.28        45.47        6.94            5.24
N3     X3.Y, X4.A, XCV3 gate               3     18.10        26.49        4.05            2.76
N4     X4.Y, X5.A, XC4.N                   3     15.63        24.02        3.67            2.39
N5     X5.Y, X1.A, two buffer gates        4     26.58        37.77        5.77            4.06
=====  ==================================  ====  ===========  ===========  ==============  ==============

The total Steiner length is 98.59 um and the total route length 143.35 um,
so the 16 pins add 44.75 um, or 6.83 fF. The allowance totals 21.89 fF.
The slope's standard error (section 4.1) is 16 % of the slope, or about
3.5 fF on the total. The pytest case
``test_allowance_adds_the_overhead_of_every_pin`` requires each node's
allowance on the current build to exceed the Steiner-only figure by the
overhead times its pins times the slope.

The same search limited to the straight row gives a Steiner length of
115.89 um, and the pytest case
``test_folded_placement_is_shorter_than_the_straight_row`` requires the full
search to stay below the straight row on every build.

4. Sample figures
=================

4.1 Capacitance per um
----------------------

The figures are measured on the routed device rows of
``blocks/primitives/routed.py`` (cells ``routed_pair`` and ``routed_row6``
of ``signoff/primitives.toml``). ``python3 blocks/dco/wiring.py --measure``
runs ``signoff extract signoff/primitives.toml routed_pair routed_row6`` and
sums the Cw lines of the extracted netlist that touch each routed signal
net. A net's routed length is the merged area of its routed met1 and met2
over the wire width (0.26 um), taken from the route objects of the same
builders. The script first requires that their met1, via1 and met2 equal
the built GDS that signoff extracts. It writes both figures, with the run,
the signoff version and the commit, to ``blocks/dco/wiring.toml``, which
``allowance()`` reads. That file is generated and is not edited by hand.

The capacitance per um is the slope of a least-squares line through the
nets' wiring against their routed lengths. The line has a slope of
0.15271 fF/um with a standard error of 0.02437 fF/um (eight nets, six
degrees of freedom) and an intercept of 1.85 fF a net. The intercept is the
metal of the drain and the gate that every sample net joins. The
oscillator's cells already carry their terminal metal in extraction, so the
allowance takes the slope alone. The total wiring over the total routed
length (0.31543 fF/um) is kept in ``wiring.toml`` for comparison.

4.2 Router overhead
-------------------

A sample net's overhead is its routed length less the Steiner length over
its pins. The pins and the Steiner length are found by the same code as a
ring node's (section 3), from the terminal boxes that the router was given.
The overhead per pin is the sum of the nets' overheads over the sum of
their pins.

Every sample net joins two pins, so the samples fit an overhead per pin and
an overhead per net equally well (2.797 um per pin, or 5.595 um per net). The
overhead is taken per pin because the router reaches each pin through its
own access stub and via1, so a node with more pins needs more of them. On
the nodes with three or four pins this gives the larger of the two
allowances. The overhead per net ranges from 3.93 to 8.53 um, with a
standard deviation of 1.67 um, so the standard error of the overhead per pin
is 0.29 um.

The run that wrote the committed file (commit bf0f12b9b3a5, signoff 1.6c)
gave the values below. The estimate is what the allowance method gives for
the sample net, (Steiner + 2 x 2.797 um) x 0.15271 fF/um, and it is
compared with the extracted wiring less the 1.85 fF intercept.

============  =====  ===========  ===========  ===========  ===========  ===========  ==============
Cell          Net    Steiner      Routed       Overhead     Wiring       Estimate     Wiring less
                     (um)         (um)         (um)         (fF)         (fF)         intercept (fF)
============  =====  ===========  ===========  ===========  ===========  ===========  ==============
routed_pair   A      4.05         8.34         4.29         3.160        1.47         1.31
routed_pair   X      4.05         12.58        8.53         3.523        1.47         1.67
routed_row6   N0     4.41         8.74         4.33         3.030        1.53         1.18
routed_row6   N1     4.41         9.14         4.73         3.567        1.53         1.72
routed_row6   N2     4.41         8.34         3.93         3.140        1.53         1.29
routed_row6   N3     4.41         9.54         5.13         3.201        1.53         1.35
routed_row6   N4     10.23        16.74        6.51         4.751        2.42         2.90
routed_row6   N5     10.23        17.54        7.31         4.321        2.42         2.47
============  =====  ===========  ===========  ===========  ===========  ===========  ==============

Over the eight nets the estimates total 13.89 fF, equal to the extracted
wiring less the intercept, because the slope and the overhead are both
fitted to these nets. The Steiner length alone would give 7.06 fF. Net by
net the estimate is within 0.48 fF of the extracted figure, and the largest
shortfall is on N4 of ``routed_row6``.

The pytest case ``test_committed_figures_match_a_new_extraction`` repeats
the extraction and requires both committed figures within 3 %. A
``wiring.toml`` without ``um_per_pin``, or with a value that is not a
non-negative number, makes ``allowance()`` fail.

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
0.86 times nominal). The factor is therefore a bound on wire-to-substrate
capacitance and not an extraction at the corner. A missing file, a missing
variant section or a statement without a number raises an error.

6. Limits
=========

The allowance is an estimate for sizing and will be replaced by the
extraction of the drawn oscillator. The placement routes only the ring
nodes, ignores cells as obstacles and leaves the buses and supplies to the
remaining area. The route from XC2 crosses the fine bank, which lies on the
same node, and its coupling to the fine bank's code lines is not counted.
Both sample figures come from short routes in dense rows, where coupling
to neighbouring nets is high and the router turns aside for other nets'
pins. The samples hold only two-pin nets, so the overhead of the nodes with
three or four pins is an extrapolation of the per-pin figure.

7. Extracted wiring
===================

With the whole oscillator laid out (``blocks/dco/dco_layout.py``), the
allowance can be compared with the wiring that the layout draws.
``python3 blocks/dco/wiring_measured.py`` runs ``signoff extract
signoff/dco.toml`` on dco and its four cells into a temporary folder. A ring
node's top-level wiring is its capacitance in the flat extraction of dco
less the capacitance that every cell on the node holds on the port it
reaches, in the cell's own extraction. Every capacitor with one terminal on
the node is counted, so a capacitor between two ring nodes counts on both.
The VCTRL varactor and the buffer transistors are kit devices with no
extracted cell, and the metal of their terminals is counted as top-level
wiring. Nets are compared without case, as SPICE compares them, because
signoff writes the ring nodes in lower case (n1 to n5).

The script fails on a missing netlist, a ring node missing from the
extraction, a capacitor value that cannot be read, a cell on a ring node
without an extracted netlist, and a node whose cells hold more than
0.05 fF above its extracted total. The options ``--dco``, ``--cells`` and
``--allowance`` read the netlists and the allowance from files instead,
which ``tests/test_wiring_measured.py`` uses on the cases in
``tests/cases/wiring_measured/``.

The figures below were printed by ``python3 blocks/dco/wiring_measured.py``
with signoff 1.6c on three layouts of dco. In the first (commit 6d24363) the
router joined every stage port from the ends of its met2 column. In the
second (87c45ef) neighbouring stages are joined straight along their
channels and the buffer sits between X5 and X4. The third (0466ac3) mirrors
the VCTRL varactor so that its gate bus lies just above X4's input pad. The
allowance is that of ``wiring.allowance()`` on the same build, as in
section 3, and the kit column counts the kit devices on the node.

=====  ======================  ====  =======  =======  =======  =========  ===========
Node   Cell ports              Kit   6d24363  87c45ef  0466ac3  Allowance  Difference,
                                     (fF)     (fF)     (fF)     (fF)       0466ac3 (fF)
=====  ======================  ====  =======  =======  =======  =========  ===========
N1     X1.Y X2.A               0     2.16     1.39     1.39     1.47       -0.08
N2     X2.Y X3.A XC2.N XF1.N   0     6.01     5.24     5.24     6.97       -1.73
N3     X3.Y X4.A               4     5.40     6.12     5.72     4.05       +1.66
N4     X4.Y X5.A XC4.N         0     3.15     4.36     4.43     3.67       +0.76
N5     X1.A X5.Y               2     10.02    5.86     5.86     5.80       +0.07
Total                                26.74    22.96    22.63    21.95      +0.68
=====  ======================  ====  =======  =======  =======  =========  ===========

On the layout of 0466ac3 the extracted wiring exceeds the allowance by
0.68 fF in total. N3 is farthest above its allowance. Its route must climb
over the VCTRL varactor's guard ring to the gate bus, and the bus itself,
a kit device's metal, is counted here. N2 is 1.73 fF under. The figures
hold for that layout only and must be measured again after
``dco_layout.py``, the cells or ``sizes.toml`` change.
