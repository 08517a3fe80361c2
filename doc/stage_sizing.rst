..
   ------------------------------------------------------------------------
   stage_sizing.rst  first-cut sizes of the ring stage cells
   ------------------------------------------------------------------------

=========================
Ring stage sizing
=========================

1. Design
=========

The ring oscillator has five stages in the order NAND, TG, NAND, TG, NAND,
and stage 5 drives stage 1. Every device is a kit LVT transistor
(``sky130_fd_pr__nfet_01v8_lvt`` or ``sky130_fd_pr__pfet_01v8_lvt``) with
L = 0.35 um, and the supply is 1.2 V. NMOS bodies are tied to VSS and PMOS
bodies to VDD. Input B of every NAND stage is EN. While EN is low the NAND
outputs N1, N3 and N5 are held high and the ring is parked.

The two cells have the following ports.

============  ===================  ==================================================
Cell          Ports                Function
============  ===================  ==================================================
nand_stage    A B Y VDD VSS        Two parallel PMOS from VDD to Y, two series NMOS
                                   from Y to VSS with the A device next to Y
tg_stage      A Y VDD VSS          Inverter from A to the inner node X, then a
                                   transmission gate from X to Y that is always on
============  ===================  ==================================================

The schematics are drawn by hand in xschem and use the kit's symbols. Their
netlists are made by ``make netlist``, which runs xschem with the top level
written as a subcircuit and the port order taken from the cell's symbol.
Device lines keep the kit symbols' own format, so a schematic simulation
carries the junction areas and perimeters and the source and drain squares
(0.29 um of diffusion a side) that the symbols write.

2. Sizing run
=============

The ring frequency is predicted from the two single-stage delays as

   F = 1 / (2 (3 td_nand + 2 td_tg))

so a ring near 200 MHz needs a mean stage delay of 500 ps. Each delay is the
mean of the rising and falling propagation delays at VDD/2, measured by the
stage testbench on one stage driven by a copy of the previous stage type and
loaded by a copy of the next stage. Every node of that chain carries 60 fF,
as every node of the ring does, so the stage under test sees the ring's input
slope as well as its load.

The run is ``python3 blocks/dco/stage_run.py`` with ``PDK_ROOT`` set. It uses
the tt models at 27 C and 1.2 V, one ngspice thread and no random sources.
Its devices carry the same junction parameters as the xschem netlists, and
at a 1.82 um finger its delays equal those of ``signoff sim`` on the
schematics to 0.01 ps.
Every device is drawn as fingers of one common width, with the finger counts
below. The B device of the NAND pull-up (``nand.pmos_b``) only parks the ring
while EN is low, so it is kept at 0.42 um, the smallest width of the kit's
model bins, to add little capacitance to Y.

==============  ============  ===================================
Device          Fingers       Role
==============  ============  ===================================
nand.pmos_a     2             NAND pull-up from input A
nand.pmos_b     1 (0.42 um)   NAND pull-up from EN
nand.nmos_a     3             NAND pull-down, next to Y
nand.nmos_b     3             NAND pull-down from EN, next to VSS
tg.pmos_inv     2             inverter pull-up
tg.nmos_inv     1             inverter pull-down
tg.pmos_pass    2             transmission gate, gate at VSS
tg.nmos_pass    2             transmission gate, gate at VDD
==============  ============  ===================================

The run gave the following delays over the candidate finger widths.

============  ==========  ==========  ===========
Finger (um)   td_nand     td_tg       Predicted F
============  ==========  ==========  ===========
1.61          530.2 ps    626.9 ps    175.8 MHz
1.68          513.2 ps    609.2 ps    181.3 MHz
1.75          497.7 ps    593.0 ps    186.6 MHz
1.82          483.3 ps    578.1 ps    191.9 MHz
1.89          470.1 ps    564.3 ps    196.9 MHz
**1.96**      457.8 ps    551.6 ps    201.9 MHz
2.03          446.4 ps    539.7 ps    206.7 MHz
============  ==========  ==========  ===========

The finger width of 1.96 um gives the predicted frequency closest to
200 MHz and was chosen.

3. Chosen sizes
===============

The chosen sizes are listed below and are recorded in
``blocks/dco/stage_sizes.toml``, which the layout generator reads. W is the
total over all fingers, and L is 0.35 um for every device.

==============  ========  ========  ==========
Device          Instance  W (um)    nf
==============  ========  ========  ==========
nand.pmos_a     MPA       3.92      2
nand.pmos_b     MPB       0.42      1
nand.nmos_a     MNA       5.88      3
nand.nmos_b     MNB       5.88      3
tg.pmos_inv     MPI       3.92      2
tg.nmos_inv     MNI       1.96      1
tg.pmos_pass    MPT       3.92      2
tg.nmos_pass    MNT       3.92      2
==============  ========  ========  ==========

The schematics must carry the same values. ``tests/test_stage_sizes.py``
compares both schematics and their netlists with the file.

4. Ring check
=============

The same run simulates the five-stage ring at the chosen sizes with 60 fF
on every node. EN is asserted at 1 ns, and the ring is measured over ten
periods after the first five.

=======================================  ===========
Figure                                   tt, 27 C
=======================================  ===========
Ring frequency                           205.5 MHz
Frequency predicted from stage delays    201.9 MHz
Prediction error                         -1.8 %
Average supply current                   118.5 uA
=======================================  ===========

The 60 fF loads alone draw 5 x 60 fF x 1.2 V x 205.5 MHz = 74.0 uA. The rest
is drawn by the device capacitance, including the inner nodes X of the TG
stages, and by crossover current. The current is well inside the 250 uA
limit of the oscillator.

5. Hand check
=============

The NAND delay is checked by hand with td = C VDD / (2 I). The effective
current I = (IH + IL) / 2 is used, with IH at VGS = VDD, VDS = VDD/2 and IL
at VGS = VDD/2, VDS = VDD, because the input edge in the ring is as slow as
the output edge. The run prints these currents for the chosen devices.

The capacitance at Y is estimated from the kit's model parameters.

=================================================  ==========
Part of the load at Y                              C
=================================================  ==========
Ring load                                          60 fF
TG input gates, 8.3 fF/um2 x 5.88 um x 0.35 um     17 fF
Drain junctions and Miller overlap at Y            about 6 fF
Total                                              about 83 fF
=================================================  ==========

The currents and delays are as follows.

===========  ========  =======  ========  ===========
Edge         IH        IL       I         C VDD / 2I
===========  ========  =======  ========  ===========
Y rising     188.7 uA  33.0 uA  110.9 uA  449 ps
Y falling    364.4 uA  16.1 uA  190.3 uA  262 ps
Mean                                      355 ps
===========  ========  =======  ========  ===========

The hand figure of 355 ps is 0.78 of the simulated 457.8 ps. A factor-of-2
error in either would put the ratio near 0.4 or 1.6. The testbench's rising
and falling delays before averaging are 458.5 ps and 457.1 ps, so the rising
edge agrees and the difference lies in the falling edge. The stacked
pull-down conducts little until the slow input edge is well above the
threshold of the top device, which carries body effect, and the two-point
effective current underweights that part of the edge.

6. Corners
==========

The stage testbench was run by ``signoff sim signoff/dco.toml stage
--schematic`` on the xschem netlists, and by ``signoff run signoff/dco.toml``
on the netlists that Magic extracts from the layouts, at the three corners of
the specification. The predicted frequency is that of a ring with 60 fF on
every node.

==========  =======  ======  ===========  ==========  ==========  ===========
Corner      T        VDD     Netlist      td_nand     td_tg       Predicted F
==========  =======  ======  ===========  ==========  ==========  ===========
tt          27 C     1.20 V  schematic    457.8 ps    551.6 ps    201.9 MHz
tt          27 C     1.20 V  extracted    480.1 ps    578.2 ps    192.5 MHz
ss          125 C    1.14 V  schematic    622.8 ps    760.2 ps    147.6 MHz
ss          125 C    1.14 V  extracted    664.2 ps    806.5 ps    138.7 MHz
ff          -40 C    1.26 V  schematic    326.6 ps    393.6 ps    283.0 MHz
ff          -40 C    1.26 V  extracted    335.4 ps    406.2 ps    275.0 MHz
==========  =======  ======  ===========  ==========  ==========  ===========

The extracted cells are 4 to 7 % slower than their schematics, from the
wiring capacitance of the stage layouts (15.3 fF in nand_stage and 14.6 fF in tg_stage, summed over all nets, from the same signoff run). The node
capacitance of the oscillator will be solved by its sizing script with an
allowance for this wiring, so the stage widths are left at their first cut.

7. Model binning
================

The kit's models are binned by the width of one finger, while ngspice 45
selects the bin by the total width unless the option ``wnflag=1`` is set.
Without it the three-finger 5.88 um NMOS falls into the 5 um to 7 um bin and
fails the model's parameter check. The stage testbench and the sizing run set
the option themselves, and any other deck that simulates these cells must
set it too.
