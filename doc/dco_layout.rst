..
   ------------------------------------------------------------------------
   dco_layout.rst  layout of the whole oscillator
   ------------------------------------------------------------------------

==================
Oscillator layout
==================

1. Floorplan
============

``blocks/dco/dco_layout.py`` draws the cell ``dco`` from the sizes in
``blocks/dco/sizes.toml`` and ``stage_sizes.toml``, with the same stage and
bank generators that ``make`` uses for the separate cells. The coarse bank
of N2 lies at the bottom with the fine bank above it. Two rows of stages
follow, X1 X2 X3 below and X5, the buffer and X4 above, and the coarse bank
of N4 closes the top, mirrored so that its top-plate port faces the stages
as the lower bank's does. The VCTRL varactor sits right of X4, mirrored so
that its gate bus lies 1.6 um above the row of X4's input pad. The order is
the one that the sizing's wiring allowance was worked on (*Oscillator
wiring allowance*), except that the buffer moved from the left end of the
upper row to the place between X5 and X4, next to its input N5.

Every device group lies in its own guard ring. Each stage and the buffer
hold their NMOS in a p-tap ring and their PMOS in an n-tap ring, the banks
carry their own rings, and the VCTRL varactor is enclosed in a p-tap ring
on VSS. ``make`` writes ``build/gds/dco.gds``, and the script prints the
outline and the place of every cell. The next table gives them as printed
at commit 0466ac3, in um from the lower left corner of the outline.

=========  ===============  ========  ========  ========  ========
Instance   Cell             Left      Bottom    Width     Height
=========  ===============  ========  ========  ========  ========
XC2        coarse_bank      3.83      2.40      61.15     31.63
XF1        fine_bank        15.69     36.83     37.83     17.47
X1         nand_stage       18.46     57.95     8.27      9.89
X2         tg_stage         28.47     57.95     8.04      9.89
X3         nand_stage       38.47     57.95     8.27      9.89
X5         nand_stage       18.46     71.56     8.27      9.88
XB         out_buffer       28.47     72.28     4.38      9.52
X4         tg_stage         34.69     71.56     8.04      9.88
XCV3       vctrl_varactor   44.33     76.64     5.52      5.72
XC4        coarse_bank      3.83      84.76     61.15     31.63
=========  ===============  ========  ========  ========  ========

The routing outline is 66.17 um by 118.79 um (7861 um2). signoff measures
the bounding box of the drawn shapes, 7695.5 um2, against the 8000 um2 of
the area row.

2. Ports
========

Every port is a met1 pad on the outline, labelled with its schematic name
in the top cell. The inputs are on the left side, beside the cells that
they reach, and OUT and VCTRL are on the right. The table lists them.

==========  ======  ==============================================
Port        Side    Beside
==========  ======  ==============================================
C[4:0]      left    the gate buses of the lower coarse bank
F[4:0]      left    the fine bank
EN          left    the lower stage row
VDD, VSS    left    the lower stage row
OUT         right   above the upper stage row
VCTRL       right   below the VCTRL varactor
==========  ======  ==============================================

3. Routing
==========

A stage's port is a met2 column across both of its guard rings, and the
router can leave such a column only at its ends, beyond the devices. The
script therefore joins two neighbouring stages straight along their
channels in met1 (X1 to X2 on N1, X2 to X3 on N2, X5 to the buffer on N5)
and brings every other stage port out on a channel row to the cell's edge.
The channel between the rings holds three met1 rows, 0.02 um above the
port's middle and 0.4 um on either side of it, so that every row keeps
0.14 um from the rings' metal. The stages, the buffer and the fine bank's
ports are placed on the router's 0.4 um track pitch, and the stage and
fine bank generators start every device column and varactor on that pitch.

``nilgiri.route`` draws the rest on met1 and met2: N2 to N5 from the
channel pads to the banks and the varactor, EN, OUT, the coarse and fine
bits, VCTRL and both supplies. N1 needs no routing. A coarse bank's bit is
reached anywhere along its met1 bus below the array, and the fine bank's
N along the gate bus of its largest varactor.

The script also counts each ring node's top-level met1 and met2 squares and
via1 cuts, from the top cell's own metal joined to the node's bridge or
stub, and writes them to ``build/gds/dco_routes.toml``. The R+C stand-in
puts them in as one resistor a route (*Oscillator sizing*, section 13.1).

4. Sign-off
===========

signoff extracts the cell with C only, as ``signoff/dco.toml`` says next to
the setting. Magic's resistance extraction exits with signal 11 on every
cell that holds a varactor (dco and fine_bank), while the coarse bank and
the stages are extracted with R and C.

``signoff run signoff/dco.toml`` at commit 6dc372a (the layout of section 1)
gave the results below.

=======  ====================================================================
Check    Result
=======  ====================================================================
drc      clean apart from licon.16 on the varactors' gate areas, which the
         pending rows name as a fault of Magic (the 31 of the fine bank and
         4 of the VCTRL varactor)
lvs      dco and its four cells match their schematics
pex      every cell extracted
spec     every binding row that has a bench is met (*Oscillator sizing*)
=======  ====================================================================

The top-level wiring that the layout draws on each ring node is compared
with the sizing's allowance in *Oscillator wiring allowance*, section 7.
