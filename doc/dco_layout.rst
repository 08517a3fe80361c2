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
of N2 lies at the bottom and the coarse bank of N4 at the top, mirrored so
that both top-plate ports face the middle. The middle holds two rows. In
the lower row the fine bank sits on the lower bank with X2 and X3 beside
it, level with its top, so that N2 joins its driver, the fine bank and the
lower bank inside the lower half. The upper row holds, from the right, the
VCTRL varactor, X4, X1, X5 and the buffer, under the upper bank. X4 lies
above X3, so N3 rises straight from X3 to X4 and the varactor, and N4
leaves X4 upwards to the upper bank and X5. X1 lies above X2, and N1 is
the one ring node that crosses between the rows. The stages of the upper
row stand at the n-well spacing (1.6 um), which keeps X1 close above X2
(*Oscillator sizing*, section 14.1). N5 joins X5 to X1 and to
the buffer along their channels.

The earlier floorplan (commit 6dc372a) stacked the fine bank and two stage
rows between the banks and used about 38 um of the banks' 61 um width in
that band. Putting X2 and X3 beside the fine bank removed one row and
about 15 um of height. That room holds the larger coarse units and stages
of *Oscillator sizing*, section 14, inside the 8000 um2 of the area row.

Every device group lies in its own guard ring. Each stage and the buffer
hold their NMOS in a p-tap ring and their PMOS in an n-tap ring, the banks
carry their own rings, and the VCTRL varactor is enclosed in a p-tap ring
on VSS. ``make`` writes ``build/gds/dco.gds``, and the script prints the
outline and the place of every cell. The next table gives them as printed
at commit 16f43d2, in um from the lower left corner of the outline.

=========  ===============  ========  ========  ========  ========
Instance   Cell             Left      Bottom    Width     Height
=========  ===============  ========  ========  ========  ========
XC2        coarse_bank      3.53      2.40      65.75     34.39
XF1        fine_bank        3.69      39.19     37.83     17.77
X2         tg_stage         43.67     45.63     8.04      11.32
X3         nand_stage       53.67     45.63     10.79     11.32
XB         out_buffer       22.75     61.48     4.38      9.52
X5         nand_stage       28.74     60.04     10.79     11.32
X1         nand_stage       41.27     60.04     10.79     11.32
X4         tg_stage         53.89     60.04     8.04      11.32
XCV3       vctrl_varactor   63.53     65.24     5.52      6.10
XC4        coarse_bank      3.53      73.36     65.75     34.39
=========  ===============  ========  ========  ========  ========

The routing outline is 70.47 um by 110.15 um (7763 um2). signoff measures
the bounding box of the drawn shapes, 7576.8 um2, against the 8000 um2 of
the area row.

2. Ports
========

Every port is a met1 pad on the outline, labelled with its schematic name
in the top cell. The inputs and OUT are on the left side, beside the cells
that they reach, and VCTRL is on the right. The table lists them.

==========  ======  ==============================================
Port        Side    Beside
==========  ======  ==============================================
C[4:0]      left    the gate buses of the lower coarse bank
F[4:0]      left    the fine bank
VSS         left    the channel between the stage rows
EN          left    the lower edge of the upper stage row
OUT         left    the buffer's output row
VDD         left    the upper edge of the upper stage row
VCTRL       right   above the VCTRL varactor
==========  ======  ==============================================

3. Routing
==========

A stage's port is a met2 column across both of its guard rings, and the
router can leave such a column only at its ends, beyond the devices. The
script therefore joins two neighbouring stages straight along their
channels in met1 (X2 to X3 on N2, X5 to X1 and to the buffer on N5) and
brings every other stage port out on a channel row to the cell's edge.
The channel between the rings holds three met1 rows, 0.02 um above the
port's middle and 0.4 um on either side of it, so that every row keeps
0.14 um from the rings' metal. The stages, the buffer and the fine bank's
ports are placed on the router's 0.4 um track pitch, and the stage and
fine bank generators start every device column and varactor on that pitch.

``nilgiri.route`` draws the rest on met1 and met2: N1 from X1 down to X2,
N2 to N4 from the channel pads to the banks and the varactor, EN, OUT, the
coarse and fine bits, VCTRL and both supplies. N5 needs no routing. A coarse bank's bit is
reached anywhere along its met1 bus below the array, and the fine bank's
N along the gate bus of its largest varactor.

The script also counts each ring node's top-level met1 and met2 squares and
via1 cuts, from the top cell's own metal joined to the node's bridge or
stub, and writes them to ``build/gds/dco_routes.toml``. The R+C stand-in
puts them in as one resistor a route (*Oscillator sizing*, section 13.1).
Each ring node carries a label with its name on the first piece of that
metal, so that benches and faults can probe N1 to N5 in the top cell.

4. Sign-off
===========

signoff extracts the cell with C only, as ``signoff/dco.toml`` says next to
the setting. Magic's resistance extraction exits with signal 11 on every
cell that holds a varactor (dco and fine_bank), while the coarse bank and
the stages are extracted with R and C.

``signoff run signoff/dco.toml`` at commit 23618ac (the layout of section 1)
gave the results below.

=======  ====================================================================
Check    Result
=======  ====================================================================
drc      clean apart from licon.16 on the varactors' gate areas, which the
         pending rows name as a fault of Magic (the 31 of the fine bank and
         4 of the VCTRL varactor)
lvs      dco and its four cells match their schematics
pex      every cell extracted
spec     every binding row that has a bench is met, cal_error_cold,
         cal_error_mc and cal_error_rc included (*Oscillator sizing*,
         section 14), and the area row reads 7576.8 um2
=======  ====================================================================

The top-level wiring that the layout draws on each ring node is compared
with the sizing's allowance in *Oscillator sizing*, section 14.1, and for
the earlier layout in *Oscillator wiring allowance*, section 7.
