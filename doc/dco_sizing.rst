..
   ------------------------------------------------------------------------
   dco_sizing.rst  sizes of the oscillator's stages, banks and varactors
   ------------------------------------------------------------------------

=========================
Oscillator sizing
=========================

1. Design
=========

The oscillator is the ring of five stage cells (NAND, TG, NAND, TG, NAND,
with EN on the NAND B inputs) in ``blocks/dco/dco.sch``. Every bank and
varactor size comes from ``blocks/dco/sizes.toml``, which
``blocks/dco/size.py`` writes, and the stage devices come from
``blocks/dco/stage_sizes.toml``. The schematic is typed out by
``blocks/dco/dco_schematic.py`` and the banks' schematics by
``blocks/dco/bank_schematics.py``, both from the same file.

The loads of each node are listed below.

=====  ============  ==================================================
Node   Driven by     Load besides the next stage
=====  ============  ==================================================
N1     NAND (1)      none
N2     TG (2)        coarse bank, fine bank
N3     NAND (3)      VCTRL varactor (well on VCTRL)
N4     TG (4)        coarse bank
N5     NAND (5)      output buffer
=====  ============  ==================================================

The sizes that ``size.py`` wrote are given in the next table. Widths of
MOSFETs are totals over their fingers, in um.

==================  ======================================  ===================
Entry               Device                                  Size
==================  ======================================  ===================
coarse.mim          cap_mim_m3_1 of one coarse unit         2.66 x 2.66 um
coarse.switch       nfet_01v8_lvt unit switch               W 0.42, L 0.35
fine.varactor       cap_var_lvt of the fine LSB             W 2.45, L 0.18
fine.nmos           well driver of the LSB, times 2^k       W 0.42, L 0.35
fine.pmos           well driver of the LSB, times 2^k       W 0.84, L 0.35
control.varactor    cap_var_lvt on N3                       W 20.8, L 0.18
buffer              two inverters into 20 fF                0.42 / 0.84, 1.0 / 2.0
==================  ======================================  ===================

The stage devices are listed in the next table. Every finger is 1.96 um
wide, the width that ``stage_run.py`` chose for its finger counts with
60 fF on every node. The counts were then raised about 1.5 times on the
extracted cells (section 4).

============  ==========  =======  ============  ==========  =======
NAND device   W (um)      nf       TG device     W (um)      nf
============  ==========  =======  ============  ==========  =======
pmos_a        5.88        3        pmos_inv      5.88        3
pmos_b (EN)   0.42        1        nmos_inv      3.92        2
nmos_a        7.84        4        pmos_pass     5.88        3
nmos_b (EN)   7.84        4        nmos_pass     5.88        3
============  ==========  =======  ============  ==========  =======

Fine bit k has a varactor 2^k times the LSB's width and a well driver 2^k
times the LSB's driver. Every varactor and driver is drawn in 1, 2, 4 or 8
equal fingers of at most 4 um, and the schematic has one varactor instance
for each drawn finger (section 9).

2. Sizing on extracted cells
============================

``size.py`` sizes on the cells as drawn. For every candidate it writes the
sizes into a folder of its own, types out the schematics, draws the stage
and bank layouts with the same generators as make, and extracts each cell
with ``signoff extract`` (``blocks/dco/extracted.py``, a few seconds). The
oscillator's netlist is the schematic top level with each cell's subcircuit
replaced by its extracted one.

The top level has no layout yet, so each ring node carries a wiring
allowance computed from a placement of the cells (*Oscillator wiring
allowance*): the route length of the node over its pins times 0.153 fF/um,
the slope measured on the project's routed samples. signoff extracts at
nominal wiring for every corner. The sizing scales every extracted and
allowed wiring capacitor by 1.385 at ss_hot and 0.784 at ff_cold, the
largest and least ratio of corner to nominal over the area and perimeter
capacitances of locali to metal4 in the kit's Magic technology file. Other
statements of that file range from about 0.5 to 2.3 times nominal and
sidewall coupling falls at the high corner, so the factor bounds the wiring
rather than extracting it at the corner.

The refinement adjusts three sizes for three targets.

=======================================  ==========  ===========  =====================
Target                                   Value       Tolerance    Size that follows it
=======================================  ==========  ===========  =====================
schematic's C=31, F=31 at ff_cold        197 MHz     1.5 MHz      coarse unit
fine range at C=0, ss_hot, extracted     1.47        0.05         fine varactor
VCTRL gain at (16, 16), tt, extracted    7 MHz/V     1 MHz/V      VCTRL varactor
=======================================  ==========  ===========  =====================

The coarse unit is set by the schematic, not by the extracted circuit.
signoff holds the schematic to cal_error and the other rows at three
corners until the layout exists, and a pytest case will hold it to
cal_error after that, so the schematic's slowest code at ff_cold must stay
under 200 MHz. The schematic has no wiring, so its slowest code is faster
than the extracted one (197.6 against 184.7 MHz), and that sets how much
coarse range the design carries. The VCTRL gain target was lowered from
10 MHz/V, because the VCTRL varactor is fixed load at the fast end.

``python3 blocks/dco/size.py --check`` then runs every coarse code at F=0
and F=31 at the three corners, the calibration routine at each corner, the
ring without its banks at ss_hot, and the schematic's end codes. It fails
where a target of the next section misses. ``--nominal-wiring`` runs the
same check with the wiring at nominal at every corner, as signoff will.

3. Results
==========

The run ``python3 blocks/dco/size.py`` on the tree of commit 599b741 wrote
the committed sizes (commit 340a9b9) and the figures below, which are also
in the head of ``sizes.toml``.
The refinement met its three targets in its first pass (schematic
197.6 MHz, overlap 1.479, gain 7.63 MHz/V). The column *nominal wiring* is
``python3 blocks/dco/size.py --check --nominal-wiring`` at commit 340a9b9.

===============================================  ===========  ===========  ==========
Figure                                           Scaled       Nominal      Target
                                                 wiring       wiring
===============================================  ===========  ===========  ==========
C=0, F=0 at ss_hot                               181.5 MHz    205.0 MHz       210 MHz
margin at ss_hot                                 -9.2 %       +2.5 %       +5 %
C=31, F=31 at ff_cold                            184.7 MHz    179.2 MHz       190 MHz
margin at ff_cold                                +7.6 %       +10.4 %       +5 %
ring without banks, ss_hot                       302.8 MHz    325.9 MHz
schematic's C=31, F=31 at ff_cold                197.6 MHz                 under 200
end codes at tt                                  280.7 to     280.7 to
                                                 118.7 MHz    118.7 MHz
least fine range, tt / ss_hot / ff_cold          2.15 / 1.45  2.15 / 1.45       1.4 at
                                                 / 3.10                    ss_hot
least coarse step, tt / ss_hot / ff_cold         1.60 / 1.59  1.60 / 1.67      above 0
                                                 / 1.55 %
code found at tt                                 (8, 11),     (8, 11),
                                                 200.05 MHz   200.05 MHz
largest fine step at that code                   0.256 %      0.256 %      0.5 %
supply current at that code                      193.3 uA     193.3 uA       250 uA
VCTRL gain at the codes found, tt / ff_cold      9.90 / 11.25 9.90 / 11.21      5 to 40
CPU time of one measurement                      2.04 s       2.12 s
===============================================  ===========  ===========  ==========

No code reaches 200 MHz at ss_hot with the scaled wiring, so the margin
target at ss_hot is not met (section 5). The other targets hold.

4. Levers
=========

Each lever below was tried on extracted cells with the wiring allowance and
the corner factors, by ``python3 blocks/dco/levers.py`` on the tree of
commit 340a9b9 (the script was committed next, in 40307db, unchanged).
Every row starts from the sizes before this study (unit 2.3 um, varactor
2.0 um, VCTRL varactor 11.76 um, stage_run's finger counts) and changes
what its name says. The figures are C=0, F=0 at ss_hot, C=31, F=31 at
ff_cold, the first coarse step and the fine range in coarse steps at
ss_hot, the end codes at tt, the current at (16, 16) at tt, and the CPU time
of one measurement.

=============  ============  ============  =======  =======  ==============  ==========  =========
Lever          C=0, F=0,     C=31, F=31,   step,    fine,    tt ends (MHz)   I(16, 16)   CPU each
               ss_hot        ff_cold       ss_hot   ss_hot                               code
=============  ============  ============  =======  =======  ==============  ==========  =========
before         146.4 MHz     156.9 MHz     4.48 %   1.43     232.0 / 98.7    125.6 uA    2.79 s
no_base        154.4 MHz     162.1 MHz     4.47 %   1.44     242.8 / 102.8   126.6 uA    2.71 s
unit_2p0       159.0 MHz     184.2 MHz     3.73 %   1.79     249.0 / 117.1   126.1 uA    2.62 s
switch_0p84    148.7 MHz     160.8 MHz     4.51 %   1.37     233.4 / 101.6   126.4 uA    2.98 s
one_bank_n4    158.4 MHz     166.7 MHz     5.19 %   1.75     244.1 / 114.8   116.1 uA    2.06 s
one_bank_n2    171.2 MHz     205.1 MHz     4.44 %   1.18     260.5 / 140.0   110.6 uA    2.00 s
five_banks     112.2 MHz     126.2 MHz     4.33 %   1.44     184.1 / 75.8    126.0 uA    6.99 s
stages_1p5     182.0 MHz     179.5 MHz     4.37 %   1.53     283.3 / 114.9   196.2 uA    3.96 s
stages_2       189.3 MHz     175.3 MHz     3.92 %   1.86     293.1 / 113.3   251.7 uA    4.01 s
=============  ============  ============  =======  =======  ==============  ==========  =========

The rows read as follows.

- Before the study, the gate buses ran under the bottom plates. The
  issue that opened this study ran the oscillator on those extracted cells
  (at commit 37ea3ac, no top-level wiring, nominal wiring) and gave
  220.0 MHz at C=0, F=0 at tt. The row *before*, with the bit lines in the
  channel beside the plates and the top-level allowance, gives 232.0 MHz.
  The bench of *Coarse bank unit* puts the plate's capacitance to AC ground
  at 2.16 fF with the channel, and at 3.00 fF with the bit lines back under
  the plates.
- Removing the base MIMs raised the fast end, and the unit then sets the
  frequency without them. They were removed.
- A smaller unit buys speed at the fast end with range at the slow end, at
  the same ratio. A wider switch adds junction to every off unit and was
  dropped.
- One bank on N4 with units of 4.1 um and 1.68 um switches gave the same
  ratio of the fast end at ss_hot to the slow end at ff_cold as two banks
  (0.950 against 0.952), and the same bank on N2, where the fine bank sits,
  lost range (205.1 MHz at the slow end). Banks on all five nodes raise the
  range but move both ends far down, and their placement takes 9619 um2,
  over the 8000 um2 limit. These were dropped.
- Stages with 1.5 and 2 times the fingers cut the weight of the fixed
  wiring against the drive. Twice the fingers gave the best ratio of the
  fast to the slow end (1.080) but drew 251.7 uA at (16, 16) at tt, over
  the 250 uA limit. 1.5 times the fingers was kept (193.3 uA at the code
  found, section 3).
- Four arrangements of the stages' fingers were each refined to the
  sizing's three targets by ``python3 blocks/dco/levers.py --arrangements``
  (run on the tree of the commit that added stage_run's arrangement). The
  table below gives the finger counts of the NAND's pmos_a, nmos_a and
  nmos_b and the TG's pmos_inv, nmos_inv, pmos_pass and nmos_pass, and the
  end codes at the extreme corners. The kept stages are the fastest at
  ss_hot.

  ==================  ==============  =========  =============  =============
  Arrangement         Fingers         Unit (um)  C=0, F=0,      C=31, F=31,
                                                 ss_hot         ff_cold
  ==================  ==============  =========  =============  =============
  kept                3/4/4/3/2/3/3   2.66       181.5 MHz      184.7 MHz
  stage_run           2/3/3/2/1/2/2   2.08       158.4 MHz      179.3 MHz
  small_pass          3/4/4/3/2/2/2   2.40       174.2 MHz      184.5 MHz
  large_small_pass    4/5/5/4/2/2/2   2.56       178.1 MHz      183.4 MHz
  ==================  ==============  =========  =============  =============

- The fine bank was redrawn with one short N spine (*Fine bank*), which cut
  N's wiring from 23.0 to 12.3 fF. The top-plate spines at every unit's edge
  in the coarse bank were replaced by one spine at the centre, which cut
  the top node's fixed wiring by about a sixth. The placement of the
  oscillator was folded into two rows (*Oscillator wiring allowance*),
  which cut the ring's routes from 158.7 to 98.6 um. Together these moved
  the fast end at ss_hot from 172.6 to 181.5 MHz at the same schematic
  target.
- A channel clearance of 0.8 or 1.2 um in place of 0.4 um, and 0.6 um more
  between rows of units, each took less than 0.1 fF from the plate and
  added wiring to the top node. They were dropped.
- The switch was moved from under the bottom plate into the channel under
  the bit lines, with a met1 run from the plate's stub to its drain. The
  plate's extracted wiring rose from 1.89 to 2.09 fF a unit (to VSS 0.99 to
  1.03 fF, to the bit lines 0.54 to 0.69 fF), because the drain run and
  the drain bus then lie under the bit lines. The figures are the mean over
  the 32 plates in ``signoff extract signoff/dco.toml coarse_bank`` of the
  committed layout and of that variant, which was not kept.
- MOS units in place of MIM units were not tried. A MOS unit's off state
  adds the switch junction and the channel-to-well capacitance of the unit
  itself, against the MIM's 2.2 fF to AC ground for 14.7 fF of MIM.

5. Targets not met
==================

The fastest code at ss_hot misses its +5 % target with the scaled wiring:
C=0, F=0 runs at 181.5 MHz, 9.2 % under 200 MHz. Three sizings were
recorded, each refined to the same three targets.

=======================================================  ==================  ==========================
Attempt                                                  C=0, F=0, ss_hot    Run
=======================================================  ==================  ==========================
stage_run's stages, bit lines in the channel             158.4 MHz           levers.py --arrangements
stages 1.5 times, no base MIMs, one top-plate spine      172.6 MHz           size.py at commit 10a4dc0
compact fine bank and folded placement                   181.5 MHz           size.py at commit 599b741
=======================================================  ==================  ==========================

The reason is the ring's own speed at ss_hot against the range it must
carry. Without any bank the ring runs at 302.8 MHz there, so the banks at
their fastest code may cost at most 30 % of the frequency. With the coarse
unit set so that the schematic keeps 200 MHz at ff_cold, the off units, the
fine bank at F=0, the VCTRL varactor and the scaled wiring cost 40 %. The
channel L must stay at 0.35 um or more and the supply at 1.2 V, and larger
stages reach the current limit before they help.

Meeting the target would need one of the following: a faster ring at
ss_hot (a shorter channel or a higher supply, both outside the
requirements), a coarse unit whose off state leaves much less than the
present 1.89 fF of 15.6 fF on its node, or wiring at ss_hot near nominal,
where the fast end is 205.0 MHz. The rows after extraction are judged by
signoff at nominal wiring, and the layout of the next issue will show the
real top-level wiring.

6. Hand calculation
===================

A stage's delay per fF of load can be estimated as VDD / (2 Ieff), where Ieff
is the mean of the currents at (VGS = VDD, VDS = VDD/2) and
(VGS = VDD/2, VDS = VDD). ``stage_run.py``'s drive deck gives these for the
NAND's pull-up and pull-down, and their mean gives 2.858 ps/fF for the
present stages. The stage bench's fit gives 3.476 ps/fF, 22 % more. The
estimate leaves out the input slope, which stretches the output edge, and
the drain junctions, which grow the node. ``tests/test_size.py`` repeats the
comparison and requires a ratio between 0.7 and 1.45, so a factor of 2 or a
current read at the wrong point fails.

7. Well drivers
===============

A varactor's well is held by its bit's inverter, and each edge of the ring
node couples charge into the well through the varactor. A minimum inverter
(0.42 / 0.84 um) cannot restore the well of a wide varactor within a stage
delay, so the well follows the node and the capacitance step is lost. With
the same 0.42 / 0.84 um inverter on every bit and the fine bank on N1 (base
2.9 um, unit 2.1 um, varactor LSB 4.0 um), the fine range at ss_hot at C=0
was 0.48 coarse steps. With 4 / 8 um inverters on every bit it was 1.49.
Scaled inverters (the LSB's size times 2^k) hold every well with the same
time constant. Four times larger scaled inverters moved the fine range at tt
by less than 3 % (2.05 against 2.00 coarse steps at C=0), so the LSB size of
0.42 / 0.84 um was kept.

8. Fine bank node
=================

The plan placed the fine bank on N1. There its range, counted in coarse
steps, grew from 2.00 at C=0 to 3.13 at C=11 and 4.52 at C=30 at tt (base
2.3 um, unit 2.12 um, varactor LSB 2.85 um). The coarse nodes' slow edges
raise the delay per fF of their neighbours. N1 is loaded by stage 2, which
drives N2, and driven from N5, whose driver's input is N4. Sized for 1.35
coarse steps at ss_hot at C=0, the largest fine step at the 200 MHz code at
tt was 0.483 %, within 4 % of the 0.5 % limit. On N2 the same sizes gave
2.15, 2.46 and 2.70 coarse steps at C=0, 11 and 30, because the fine and
coarse banks then see the same driver and edges. The fine bank was therefore
moved to N2, where it shares the node with one coarse bank. The change is
recorded in *Design review*, section 3. These runs still used one varactor a
bit (section 9), so the 0.483 % step on N1 was in part the reversed MSB
carry found in that review.

9. Varactor fingers
===================

The model of ``cap_var_lvt`` puts a gate resistance in series with the
capacitance that grows with W/L and falls with VM. One varactor of a bit's
whole width (32 um for the MSB) therefore has about 1 kOhm in series at tt,
against about 17 Ohm for the eight 4 um fingers that ``banks.py`` draws, and
Magic extracts the fingers as separate devices. With one instance a bit the
fine step from F=15 to F=16 raised the frequency at every coarse code of the
tt bracket. Each fine bit and the VCTRL varactor are netlisted as one
instance for each drawn finger, and ``size.py`` fails when a fine step at the
code found at tt does not lower the frequency.
