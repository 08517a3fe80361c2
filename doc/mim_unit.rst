..
   ------------------------------------------------------------------------
   mim_unit.rst  capacitance of the 1.6 um MIM unit
   ------------------------------------------------------------------------

=======================
MIM capacitor unit
=======================

1. Design
=========

``device.mim(w, l)`` draws one ``sky130_fd_pr__cap_mim_m3_1`` on raw
layers. The capm (89/44) is w by l um with its lower-left corner at the cell
origin, w along x and l along y, as Magic extracts them. A met4 top plate
covers the capm exactly and is joined to it by via3 cuts kept 0.14 um inside
its edge (capm.4). The met3 bottom plate grows 0.14 um past the capm on every
side (capm.3) and further below it, where a row of via2 cuts, 0.14 um from
the capm (capm.8), drops to a met2 pad. The cell's own SPICE line is the one
that the kit's xschem symbol writes, with the top plate first.

The unit has the following ports.

======  =======  ==================================================
Port    Layer    Box (um)
======  =======  ==================================================
TOP     met4     0 to w along x, 0 to l along y (the top plate)
BOT     met2     under the via2 row, y from -0.38 to -0.10
======  =======  ==================================================

The outline over all layers spans x from -0.14 to w + 0.14 um and y from
-0.405 to l + 0.14 um. ``cell.params`` holds it as ``outline``, with the pin
boxes under ``pins``. Bottom plates of separate units must lie 1.2 um apart
(capm.2b), and unrelated met3 must keep 1.34 um from a capm in Magic's full
rules (capm.11).

The sample ``mim_w1p6_l1p6`` is the 1.6 by 1.6 um unit studied here. In
``signoff run signoff/primitives.toml --only drc,lvs,pex`` it passed drc,
matched one device and two ports in lvs, and carried 1.068 fF of wiring
capacitance in pex.

2. Hand calculation
===================

The kit's model file ``sky130_fd_pr__cap_mim_m3_1.model.spice`` gives the
capacitance as

   C = camimc wc lc + cpmimc 2 (wc + lc),   wc = w + m3_dw + tol_m3

and the same for lc with l. The edge bias m3_dw is -0.025 um
(``continuous/models_resistors.spice``). At the typical corner camimc is
2.00 fF/um2 and cpmimc is 0.19 fF/um
(``rescap/res_typical__cap_typical__lin.spice``), and tol_m3 is 0
(``rescap/res_typical__cap_typical.spice``). For w = l = 1.6 um this gives
wc = lc = 1.575 um, an area term of 4.961 fF and a perimeter term of
1.197 fF, so C = 6.158 fF.

3. Extracted capacitance
========================

The netlist that ``signoff extract signoff/primitives.toml mim_w1p6_l1p6``
wrote to ``build/extracted/mim_w1p6_l1p6.spice`` holds the device and three
wiring capacitors, as listed below.

=========  ===============  ============  ==========================================
Element    Nodes            Value (fF)    Origin
=========  ===============  ============  ==========================================
X0         TOP, BOT         6.125         cap_mim_m3_1 with w = l = 1.6, tt model
Cw0        BOT, TOP         0.317         fringe between the plates' wiring
Cw1        BOT, substrate   0.522         bottom plate and met2 pad to substrate
Cw2        TOP, substrate   0.230         top plate to substrate
=========  ===============  ============  ==========================================

The testbench ``benches/mim_unit_cap.sp`` loads that netlist with
``.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt`` at 27 C.
TOP is driven with 1 V of AC at 1 kHz and BOT is held at ground by its own
source, so the current in that source gives the capacitance from TOP to BOT
alone, and the current in the TOP source adds the top plate's capacitance to
the substrate. The run is ``ngspice -b benches/mim_unit_cap.sp`` from the
project's root, with one thread and no random sources. It printed the
figures below.

===============  ============  ==================  ================
Figure           Value (fF)    Hand value (fF)     Difference
===============  ============  ==================  ================
c_top_bot_ff     6.442         6.158               +4.6 %
c_top_ff         6.671         6.158               +8.3 %
===============  ============  ==================  ================

Both figures agree with the hand value within 10 %. Most of the gap is the
wiring that Magic adds (0.317 fF between the plates and 0.230 fF from TOP to
the substrate). Note that the combined library's tt section does not read the
model file of section 2. It takes ``sky130_fd_pr__cap_mim_m3_1`` from
``continuous/models_capacitors.spice``, which has no perimeter term and
computes 2.00 fF/um2 times (w + 0.15)(l + 0.15), so 6.125 fF for this unit,
0.5 % under the hand value.

4. Corners
==========

The sign-off corners pair the resistor and capacitor corners, so the low
corner reads ``rescap/res_low__cap_low`` and the high corner
``rescap/res_high__cap_high`` (with their ``__lin`` files). The hand values
of the model file at those corners are given below. They come from the
model's formula alone and were not simulated.

==========  ================  ===============  ============  ========  ========
Corner      camimc (fF/um2)   cpmimc (fF/um)   tol_m3 (um)   wc (um)   C (fF)
==========  ================  ===============  ============  ========  ========
low         1.778             0.03             +0.0455       1.6205    4.864
typical     2.00              0.19             0             1.575     6.158
high        2.231             0.35             -0.0455       1.5295    7.360
==========  ================  ===============  ============  ========  ========

The combined library's own parameters at its low and high capacitor corners
(``continuous/parameters_cap_low.spice`` and ``parameters_cap_high.spice``)
give 4.875 fF and 7.591 fF by its formula, within 0.3 % and 3.1 % of the
table.

5. Dummy unit
=============

``device.mim(w, l, dummy=True)`` adds a via3 at the left end of the met3 strip
below the capm, 0.14 um from it (capm.5), and a met4 tab from that via up
into the top plate. Both plates are then the net BOT, the unit has the one
port BOT, and its SPICE line is ``XC1 BOT BOT sky130_fd_pr__cap_mim_m3_1``.
The outline is that of the ordinary unit, so a dummy can stand at the same
pitch in an array. The sample ``mim_w1p6_l1p6_dummy`` passed drc, lvs
(one device and one port matched) and pex.
