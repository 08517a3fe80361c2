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
coarse.mim          cap_mim_m3_1 of one coarse unit         3.2 x 3.2 um
coarse.switch       nfet_01v8_lvt unit switch               W 0.42, L 0.35
fine.varactor       cap_var_lvt of the fine LSB             W 2.95, L 0.18
fine.nmos           well driver of the LSB, times 2^k       W 0.42, L 0.35
fine.pmos           well driver of the LSB, times 2^k       W 0.84, L 0.35
control.varactor    cap_var_lvt on N3                       W 15.64, L 0.18
buffer              two inverters into 20 fF                0.42 / 0.84, 1.0 / 2.0
==================  ======================================  ===================

The stage devices are listed in the next table. ``stage_run.py`` chose a
finger of 1.96 um for its finger counts with 60 fF on every node, and the
counts were then raised about 1.5 times on the extracted cells (section 4).
For the fast end on the R+C stand-in every finger became 2.39 um and the
NAND's EN device took twice the fingers of its ring input (section 14).

============  ==========  =======  ============  ==========  =======
NAND device   W (um)      nf       TG device     W (um)      nf
============  ==========  =======  ============  ==========  =======
pmos_a        7.17        3        pmos_inv      7.17        3
pmos_b (EN)   0.42        1        nmos_inv      4.78        2
nmos_a        9.56        4        pmos_pass     7.17        3
nmos_b (EN)   19.12       8        nmos_pass     7.17        3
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
allowance*): the Steiner length of the node over its pins plus the router's
overhead of 2.797 um a pin, times 0.153 fF/um, both measured on the
project's routed samples. signoff extracts at nominal wiring for every
corner. The sizing scales the wiring at ss_hot and ff_cold by factors read
from the kit's Magic technology file, as follows.

- The wiring of each coarse unit's bottom plate follows the unit's own hand
  model at the file's high and low variants (*Coarse bank unit*): to AC
  ground 1.200 and 0.810, to N 2.096 and 0.699, at ss_hot and ff_cold.
- Every other wiring, extracted and allowed, is scaled by 1.385 and 0.784,
  the largest and least ratio of corner to nominal over the area and
  perimeter capacitances of locali to metal4. Other statements of that file
  range from about 0.5 to 2.3 times nominal, so this factor bounds rather
  than extracts the wiring at the corner.

The refinement adjusts three sizes for three targets.

=======================================  ==========  ===========  =====================
Target                                   Value       Tolerance    Size that follows it
=======================================  ==========  ===========  =====================
schematic's C=31, F=31 at ff_cold        197 MHz     1.5 MHz      coarse unit
fine range at C=0, ss_hot, extracted     1.47        0.05         fine varactor
VCTRL gain at (16, 16), tt, extracted    5.5 MHz/V   1 MHz/V      VCTRL varactor
=======================================  ==========  ===========  =====================

The coarse unit is set by the schematic, not by the extracted circuit.
signoff holds the schematic to cal_error and the other rows at three
corners until the layout exists, and a pytest case will hold it to
cal_error after that, so the schematic's slowest code at ff_cold must stay
under 200 MHz. The schematic has no wiring, so its slowest code is faster
than the extracted one (196.4 against 182.0 MHz), and that sets how much
coarse range the design carries. The VCTRL gain target was lowered from
10 MHz/V to 5.5 MHz/V, because the VCTRL varactor is fixed load at the fast
end and the kvco row is a stretch row (*Design review*, section 4, E5).

``python3 blocks/dco/size.py --check`` then runs every coarse code at F=0
and F=31 at the three corners and at the slow, cold crossing ss_cold (ss,
1.14 V, -40 C, high capacitance), the calibration routine at each corner,
the ring without its banks at ss_hot, the fastest code at ss_hot with
nominal wiring, and the schematic's end codes. It fails where a target of
the next section misses. ``--nominal-wiring`` runs the same check with the
wiring at nominal at every corner, as signoff will.

3. Results
==========

Sections 3 to 13 give the runs of the earlier design (coarse unit 2.74 um,
fine varactor LSB 2.65 um, VCTRL varactor 14.12 um, stage fingers 1.96 um,
EN device as its ring input). Section 14 gives the present one.

The run ``python3 blocks/dco/size.py`` on the tree of commit c020951 wrote
the committed sizes (commit a3533f8) and the figures of the column *scaled
wiring*, which are also in the head of ``sizes.toml``. The refinement met
its three targets in its fourth pass (schematic 196.4 MHz, overlap 1.449,
gain 5.47 MHz/V). The column *nominal wiring* is
``python3 blocks/dco/size.py --check --nominal-wiring`` at commit a3533f8.

=============================================  =============  =============  ==========
Figure                                         Scaled         Nominal        Target
                                               wiring         wiring
=============================================  =============  =============  ==========
C=0, F=0 at ss_hot                             183.7 MHz      204.0 MHz      210 MHz
margin at ss_hot                               -8.1 %         +2.0 %         +5 %
C=0, F=0 at ss_hot, nominal wiring                            204.0 MHz      205 MHz
C=31, F=31 at ff_cold                          182.0 MHz      175.8 MHz      190 MHz
margin at ff_cold                              +9.0 %         +12.1 %        +5 %
ring without banks, ss_hot                     300.1 MHz      325.2 MHz
schematic's C=31, F=31 at ff_cold              196.4 MHz                     under 200
end codes at tt (MHz)                          280.3, 116.1   280.3, 116.1
least fine range, tt                           2.15           2.15
least fine range, ss_hot                       1.41           1.47           1.4
least fine range, ff_cold                      3.09           3.09
least fine range, ss_cold                      1.23           1.28           1.2
least coarse step, tt                          1.63 %         1.63 %         above 0
least coarse step, ss_hot                      1.65 %         1.69 %         above 0
least coarse step, ff_cold                     1.56 %         1.52 %         above 0
code found at tt                               (8, 6)         (8, 6)
frequency at that code                         200.14 MHz     200.14 MHz
largest fine step at that code                 0.263 %        0.263 %        0.5 %
supply current at that code                    194.5 uA       194.5 uA       250 uA
VCTRL gain at the code found, tt               7.15 MHz/V     7.15 MHz/V     5 to 40
VCTRL gain at the code found, ss_hot           none found     5.24 MHz/V     5 to 40
VCTRL gain at the code found, ff_cold          8.81 MHz/V     8.21 MHz/V     5 to 40
CPU time of one measurement                    2.66 s         2.74 s
=============================================  =============  =============  ==========

No code reaches 200 MHz at ss_hot with the scaled wiring, and with nominal
wiring the fastest code there is 1.0 MHz under the project's own 205 MHz
target, so both margin targets at ss_hot are missed (section 5). The other
targets hold.

4. Levers
=========

Each lever below was tried on extracted cells with the wiring allowance and
the corner factors of section 2, by ``python3 blocks/dco/levers.py`` on the
tree of commit c020951.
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
before         146.2 MHz     155.5 MHz     4.75 %   1.37     227.4 / 97.3    125.2 uA    3.89 s
no_base        154.6 MHz     160.9 MHz     4.75 %   1.38     238.5 / 101.5   126.3 uA    3.15 s
unit_2p0       158.6 MHz     182.7 MHz     3.95 %   1.70     244.5 / 115.6   125.8 uA    2.94 s
switch_0p84    148.7 MHz     159.7 MHz     4.79 %   1.31     229.4 / 100.4   126.1 uA    3.00 s
one_bank_n4    157.8 MHz     164.8 MHz     5.64 %   1.59     239.8 / 112.9   116.0 uA    2.64 s
one_bank_n2    169.8 MHz     202.3 MHz     4.80 %   1.12     255.7 / 137.3   110.6 uA    2.41 s
five_banks     113.4 MHz     125.9 MHz     4.59 %   1.37     181.5 / 75.3    126.0 uA    8.70 s
stages_1p5     182.9 MHz     178.6 MHz     4.61 %   1.47     279.5 / 113.8   195.9 uA    4.10 s
stages_2       190.9 MHz     174.6 MHz     4.10 %   1.81     289.9 / 112.4   251.3 uA    4.11 s
=============  ============  ============  =======  =======  ==============  ==========  =========

The rows read as follows.

- Before the study, the gate buses ran under the bottom plates. The
  issue that opened this study ran the oscillator on those extracted cells
  (at commit 37ea3ac, no top-level wiring, nominal wiring) and gave
  220.0 MHz at C=0, F=0 at tt. The row *before*, with the bit lines in the
  channel beside the plates and the top-level allowance, gives 227.4 MHz.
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
  (0.958 against 0.961), and the same bank on N2, where the fine bank sits,
  lost range (202.3 MHz at the slow end). Banks on all five nodes raise the
  range but move both ends far down, and their placement takes 9619 um2,
  over the 8000 um2 limit. These were dropped.
- Stages with 1.5 and 2 times the fingers cut the weight of the fixed
  wiring against the drive. Twice the fingers gave the best ratio of the
  fast to the slow end (1.093) but drew 251.3 uA at (16, 16) at tt, over
  the 250 uA limit. 1.5 times the fingers was kept (194.5 uA at the code
  found, section 3).
- Four arrangements of the stages' fingers were each refined to the
  sizing's three targets by ``python3 blocks/dco/levers.py --arrangements``
  (run on the tree of commit a3533f8). The
  table below gives the finger counts of the NAND's pmos_a, nmos_a and
  nmos_b and the TG's pmos_inv, nmos_inv, pmos_pass and nmos_pass, and the
  end codes at the extreme corners. The kept stages are the fastest at
  ss_hot.

  ==================  ==============  =========  =============  =============
  Arrangement         Fingers         Unit (um)  C=0, F=0,      C=31, F=31,
                                                 ss_hot         ff_cold
  ==================  ==============  =========  =============  =============
  kept                3/4/4/3/2/3/3   2.74       183.7 MHz      182.0 MHz
  stage_run           2/3/3/2/1/2/2   2.08       158.2 MHz      178.1 MHz
  small_pass          3/4/4/3/2/2/2   2.44       175.8 MHz      183.1 MHz
  large_small_pass    4/5/5/4/2/2/2   2.56       180.0 MHz      184.1 MHz
  ==================  ==============  =========  =============  =============

- The top-plate spines at every unit's edge in the coarse bank were
  replaced by one spine at the centre. N's wiring to VSS fell from 10.3 to
  8.6 fF and to the bit lines from 6.2 to 5.0 fF, although the unit grew
  from 2.3 to 2.56 um between the two extractions (``signoff extract
  signoff/dco.toml coarse_bank``). The fine bank was redrawn with one short
  N spine (*Fine bank*), which cut N's wiring from 23.0 to 12.3 fF, and the
  placement of the oscillator was folded into two rows (*Oscillator wiring
  allowance*), which cut the ring's routes from 158.7 to 98.6 um. The last
  two moved the fast end at ss_hot from 172.6 to 181.5 MHz at the same
  schematic target (``size.py`` at commits 10a4dc0 and 599b741, both with
  the bound factor on all wiring and no router overhead).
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
C=0, F=0 runs at 183.7 MHz, 8.1 % under 200 MHz, so no code reaches
200 MHz there. With nominal wiring it runs at 204.0 MHz, 1.0 MHz under the
project's own 205 MHz target (*Design review*, section 4, E1). Three sizings
were recorded, each refined to the schematic's target at ff_cold, and four
arrangements of the stages were refined with the final method (section 4).

==================================================  ============  =================================
Attempt                                             C=0, F=0,     Run
                                                    ss_hot
==================================================  ============  =================================
stages 1.5 times, no base MIMs, one top-plate       172.6 MHz     size.py at commit 10a4dc0, bound
spine                                                             factor on all wiring, no router
                                                                  overhead
compact fine bank and folded placement              181.5 MHz     size.py at commit 599b741, the
                                                                  same method
plates' own corner factors, router overhead,        183.7 MHz     size.py at commit c020951
5.5 MHz/V gain target
==================================================  ============  =================================

The reason is the ring's own speed at ss_hot against the range it must
carry. Without any bank the ring runs at 300.1 MHz there (325.2 MHz with
nominal wiring), so the banks at their fastest code may cost at most 30 %
of the frequency for 210 MHz. With the coarse unit set so that the
schematic keeps 200 MHz at ff_cold, the off units, the fine bank at F=0,
the VCTRL varactor and the wiring cost 39 % (37 % with nominal wiring). The
channel L must stay at 0.35 um or more and the supply at 1.2 V, and larger
stages reach the current limit before they help.

Meeting the target would need one of the following: a faster ring at
ss_hot (a shorter channel or a higher supply, both outside the
requirements), a coarse unit whose off state leaves much less on its node
than the present 2.00 fF against 17.68 fF on (``python3
blocks/dco/coarse_unit.py``), or less fixed load on the ring nodes. The
review put the load to be removed at code 0 at about 12 fF for 210 MHz with
nominal wiring. The rows after extraction are judged by signoff at nominal
wiring, and the layout of the next issue will show the real top-level
wiring.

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

10. Sizing with the measured wiring
===================================

With the oscillator laid out, ``size.py --measured-wiring`` adds the
top-level wiring that ``wiring_measured.py`` extracts from the build's dco
layout (``build/gds/dco.gds``) in place of the allowance of section 2. The
layout and its four cells are extracted once, before the first candidate,
and the same table is added to every candidate with the corner factors of
section 2. The table belongs to the committed sizes that the build draws,
so it is held while the refinement changes the sizes. A missing node or a
failed extraction stops the run, and the allowance is never put in its
place. The head of ``sizes.toml`` names the wiring that was used and, for
the measured wiring, the commit.

Three runs were made with signoff 1.6c and ``nilgiri/spice.py`` at its
50 ps maximum step (commit 0c1639b), each with ``--workers 3``. They are
listed in the next table.

==========  ====================================================  =========  ===========
Run         Command                                               Commit     dco layout
==========  ====================================================  =========  ===========
check       ``size.py --check --measured-wiring``                 1f5a032    87c45ef
refinement  ``size.py --measured-wiring --out``                   0466ac3    0466ac3
            ``/tmp/sizes_measured.toml``
allowance   ``size.py --check``                                   483eee6    none
==========  ====================================================  =========  ===========

The layout of 0466ac3 mirrors the VCTRL varactor, which shortens N3. The
wiring of each run is given in the next table, in fF.

=====  ===========  ============  ============
Node   Allowance    Measured,     Measured,
                    87c45ef       0466ac3
=====  ===========  ============  ============
N1     1.47         1.39          1.39
N2     6.97         5.24          5.24
N3     4.05         6.12          5.72
N4     3.67         4.36          4.43
N5     5.80         5.86          5.86
Total  21.95        22.96         22.63
=====  ===========  ============  ============

The refinement met its three targets in its first pass, at the committed
sizes (schematic 196.2 MHz, overlap 1.458, gain 5.33 MHz/V), so its sizes
equal the committed ones, as given below. ``sizes.toml`` and the
schematics were left unchanged.

=====================  ==========  ==========
Size                   Committed   Refined
=====================  ==========  ==========
coarse unit            2.74 um     2.74 um
fine varactor LSB      2.65 um     2.65 um
VCTRL varactor         14.12 um    14.12 um
=====================  ==========  ==========

The figures of the three checks are given in the next table. The column
*refinement* is the check that ends the refinement. The column
*allowance* is within 0.2 MHz of section 3 at both end codes.

=============================================  ============  ============  ============  ==========
Figure                                         Check         Refinement    Allowance     Target
=============================================  ============  ============  ============  ==========
C=0, F=0 at ss_hot                             182.6 MHz     182.8 MHz     183.5 MHz     210 MHz
margin at ss_hot                               -8.7 %        -8.6 %        -8.2 %        +5 %
C=0, F=0 at ss_hot, nominal wiring             203.0 MHz     203.2 MHz     203.8 MHz     205 MHz
C=31, F=31 at ff_cold                          181.2 MHz     181.3 MHz     181.9 MHz     190 MHz
margin at ff_cold                              +9.4 %        +9.3 %        +9.1 %        +5 %
ring without banks, ss_hot                     298.8 MHz     299.1 MHz     299.6 MHz
schematic's C=31, F=31 at ff_cold              196.2 MHz     196.2 MHz     196.2 MHz     under 200
end codes at tt (MHz)                          278.7, 115.5  279.0, 115.6  279.9, 116.0
least fine range, tt                           2.15          2.15          2.16
least fine range, ss_hot                       1.42          1.42          1.41          1.4
least fine range, ff_cold                      3.07          3.07          3.10
least fine range, ss_cold                      1.24          1.24          1.23          1.2
least coarse step, tt                          1.63 %        1.63 %        1.63 %        above 0
least coarse step, ss_hot                      1.65 %        1.66 %        1.65 %        above 0
least coarse step, ff_cold                     1.56 %        1.55 %        1.57 %        above 0
code found at tt                               (6, 30)       (6, 30)       (7, 18)
frequency at that code                         199.91 MHz    200.10 MHz    200.01 MHz
largest fine step at that code                 0.317 %       0.302 %       0.303 %       0.5 %
supply current at that code                    192.6 uA      192.7 uA      193.7 uA      250 uA
VCTRL gain at the code found, tt               7.48 MHz/V    7.50 MHz/V    7.44 MHz/V    5 to 40
VCTRL gain at the code found, ss_hot           none found    none found    none found    5 to 40
VCTRL gain at the code found, ff_cold          8.12 MHz/V    8.42 MHz/V    8.13 MHz/V    5 to 40
CPU time of one measurement                    0.89 s        0.90 s        0.89 s
=============================================  ============  ============  ============  ==========

The measured wiring exceeds the allowance by 1.0 fF on the layout of
87c45ef and by 0.7 fF on that of 0466ac3, most of it on N3, and lowers
the fastest code at ss_hot by 0.9 and 0.7 MHz. The coarse unit follows the
schematic, which has no wiring, so the measured wiring can move only the
two varactors, and both stayed within their tolerances. Every run misses
the same two targets as section 5, the margin at ss_hot and the 205 MHz
fastest code with nominal wiring, and no code reaches 200 MHz at ss_hot.
The shortfall therefore does not come from the allowance.

11. Frequencies after extraction
================================

signoff now extracts the whole oscillator (*Oscillator layout*) and judges
every binding row on the flat extracted netlist. The end codes that the
overlap bench printed in ``signoff run signoff/dco.toml`` at commit
6dc372a (layout of 0466ac3, 50 ps step) are given below beside the
sizing's figures of section 10 (the allowance column, and the nominal
wiring where the check prints it). signoff extracts at nominal wiring at
every corner.

======================  ===================  ===================  ===========
End code and corner     Sizing, scaled       Sizing, nominal      Extracted
                        wiring               wiring
======================  ===================  ===================  ===========
C=0, F=0 at tt          279.9 MHz            279.9 MHz            275.2 MHz
C=31, F=31 at tt        116.0 MHz            116.0 MHz            115.5 MHz
C=0, F=0 at ss_hot      183.5 MHz            203.8 MHz            200.3 MHz
C=31, F=31 at ss_hot    not printed          not printed          81.0 MHz
C=0, F=0 at ff_cold     not printed          not printed          387.8 MHz
C=31, F=31 at ff_cold   181.9 MHz            not printed          174.9 MHz
======================  ===================  ===================  ===========

The extracted fastest code at ss_hot is 1.7 % under the sizing's figure
with nominal wiring, although the measured top-level wiring is only 0.7 fF
over the allowance. The sizing joins each cell's own extraction with the
wiring as capacitance to ground, while the flat extraction also holds the
coupling between neighbouring cells and routes, much of it between ring
nodes that switch in opposite directions. Which part accounts for the
difference was not measured.

In the same run every binding row with a bench was met, as the next table
gives. The fastest code at ss_hot is 0.17 % above 200 MHz, so the
calibration at ss_hot finds C=0 and a low fine code. The project's own
target of 5 % (section 5) stays unmet.

=====================  ==========  ============  ==========  =============
Row                    Limit       Worst         Where       Sizing target
=====================  ==========  ============  ==========  =============
cal_error              ±1 %        -0.087 %      ss_hot
coarse_monotonic       0.1 %       1.448 %       ff_cold     above 0
coarse_monotonic_mc    0.1 %       1.553 %       sample 10
fine_step              0.5 %       0.272 %       tt          0.5 %
fine_overlap           1.2         1.477         ss_hot      1.4
supply_current         250 uA      197.6 uA      tt          250 uA
area                   8000 um2    7695.5 um2
=====================  ==========  ============  ==========  =============

12. Load at the fastest code
============================

12.1 Method
-----------

``blocks/dco/load_table.py`` reads signoff's flat C-only extraction of the
dco and gives every element terminal on a ring node to one group of loads.
It rewrites the netlist so that each group hangs from its node through a
0 V source and runs the ring at C=0, F=0 in one ngspice session. The
capacitance of a group is the charge that flows through its source over an
edge of the node, divided by the node's voltage change over the same
window. The window is the half period centred on the node's crossing of
VDD/2, so it starts and ends on the node's two plateaus and holds the whole
edge of the driving stage's input and of the next stage's output. The table
gives the mean of the last rising and the last falling edge, which agree
within 3.4 % on every group.

The groups are listed below.

=========  =============================================================
Column     Terminals and capacitors in the group
=========  =============================================================
Gates      gate terminals of the next stage's input devices
Drains     drain or source terminals of the driving stage on the node
Coarse     MIM units on the node and the capacitors from the node to
           their bottom plates
Fine       cap_var_lvt fingers of the fine bank and the capacitors from
           the node to their wells
VCTRL      cap_var_lvt fingers of the VCTRL varactor and the capacitors
           from N3 to VCTRL
Buffer     gate terminals of the output buffer's first inverter (N5 only)
Wiring     every other extracted capacitor on the node
=========  =============================================================

The source of the drains also carries the channel current. Each driving
device's DC drain current is therefore subtracted before the charge is
integrated, in the sense that its two channel terminals give at each time
point, because ngspice reports it in the device's own sense and a
transmission gate conducts both ways. What is left is the junction, the
overlap and the device's share of its own channel charge. The script
requires every group's charge over a whole period to return to zero within
2 % of its edge charge. In the run of section 12.2 every group returned to
within 0.003 fC.

The figures include the Miller effect, because the far terminal of every
group moves as it does in the running ring. They leave out the stages'
inner nets (x2_x and x4_x behind the transmission gates, x1_mid, x3_mid and
x5_mid below the NAND input devices), which load the driver from inside the
stage, and the slow tail of N2's rise, which reaches 0.94 V at the end of
its window. The extraction carries no resistance and is at nominal wiring.

12.2 Loads at ss_hot
--------------------

The netlist was written by ``signoff extract signoff/dco.toml dco --to
build/lt/extracted`` and the ss_hot model header by ``signoff sim
signoff/dco.toml cal --corner ss_hot --out build/lt/sim``. The command
``python3 blocks/dco/load_table.py --netlist build/lt/extracted/dco.spice
--header build/lt/sim/spec/cal/ss_hot/header.spice --edges`` on the tree of
commit 2f6927f printed the loads below, in fF. The ring ran at 200.50 MHz
in that session (10 ps maximum step), against 200.3 MHz in the cal bench.

====  =====  ======  ======  =====  =====  ======  ======  ======
Node  Gates  Drains  Coarse  Fine   VCTRL  Buffer  Wiring  Total
====  =====  ======  ======  =====  =====  ======  ======  ======
N1    20.57  20.75                                 12.04   53.36
N2    32.66  16.37   59.56   64.41                 32.02   205.03
N3    21.17  19.26                  11.90          15.40   67.72
N4    32.29  16.31   58.83                         26.80   134.22
N5    32.00  20.35                         2.69    18.91   73.95
====  =====  ======  ======  =====  =====  ======  ======  ======

Each coarse bank puts 32 MIM units on its node, the 31 switched ones and
the spare unit, whose switch gate is tied to VSS. The coarse column is
therefore 1.86 fF a unit over the swing, against 2.05 fF for an off unit at
VDD/2 in the coarseunit bench (*Coarse bank unit*, section 2). The fine bank
at F=0 is the largest single load of the ring, and N2 carries 38 % of the
ring's 534 fF. With the maximum step of the script (MAX_STEP) set to 5 ps,
the same run gave the same table to 0.01 fF.

12.3 Hand check of N1
---------------------

N1 carries only MOSFET terminals and wiring, so it is worked by hand. It is
driven by NAND stage 1 and loads the inverter of TG stage 2. Every figure
below is taken over a full swing of VDD = 1.14 V at ss, 125 C.

The model values are those of the bins that the stage devices take, as
ngspice's ``showmod`` prints them at ss_hot, and are given in the next
table. The threshold is the long-channel one, vth0 plus the ss shift
(delvto) plus kt1 (T/tnom - 1) with tnom = 30 C, and the junction values
are brought to 125 C with tcj and tpb.

======================  ====================  ====================
Value                   nfet_01v8_lvt         pfet_01v8_lvt
======================  ====================  ====================
bin                     nlowvt_model.30       plowvt_model.28
toxe, Cox               4.148 nm, 8.325       4.230 nm, 8.163
                        fF/um2                fF/um2
Weff x Leff (CV)        1.908 x 0.3258 um     1.960 x 0.374 um
Vth at 125 C            0.452 V               0.440 V
cgso = cgdo             0.2308 fF/um          0.0193 fF/um
cj, pb, mj              1.494, 0.631, 0.422   0.916, 0.500, 0.336
cjsw, pbsw, mjsw        0.0371, 0.100, 0.001  0.1012, 0.623, 0.266
cjswg, pbswg, mjswg     0.206, 0.796, 0.800   0.255, 1.434, 0.927
======================  ====================  ====================

The junction capacitance is averaged from 0 to 1.14 V of reverse bias as
Q(V)/V, with Q(V) = C0 pb ((1 + V/pb)^(1 - mj) - 1) / (1 - mj). This gives
0.781, 0.998 and 0.679 of the zero-bias value for the NFET's area, sidewall
and gate edge, and 0.793, 0.853 and 0.752 for the PFET's. Following permod
1, the sidewall is PD less the gate edge, and the gate edge is W less
2 dwj.

12.3.1 Gates
~~~~~~~~~~~~

The TG stage's inverter has three PFET and two NFET fingers of 1.96 by
0.35 um on N1. Across the swing each finger turns fully on or fully off, so
its gate takes the whole inversion charge Cox Weff Leff (VDD - Vth), 4.187 fC
for a PFET finger and 3.561 fC for an NFET finger. The overlap to the supply
counts once and the overlap to x2_x, which swings against N1, counts twice.
The terms are listed below.

============================  ===================================  =======
Term                          Formula                              fF
============================  ===================================  =======
inversion charge              (3 x 4.187 + 2 x 3.561) fC / 1.14 V  17.27
overlap, PFET                 3 x 3 x 0.0193 x 1.960               0.34
overlap, NFET                 2 x 3 x 0.2308 x 1.908               2.64
gates                                                              20.25
============================  ===================================  =======

The depletion charge between VGS = 0 and the threshold and the
bias-dependent overlap (cgdl) are left out.

12.3.2 Drains
~~~~~~~~~~~~~

NAND stage 1 has pmos_a (three fingers), pmos_b (EN, 0.42 um) and nmos_a
(four fingers) on N1, with the diffusion areas and perimeters of the
extraction. The overlap to N5, which swings against N1, counts twice, and
that of pmos_b, whose gate is EN, counts once. At the start of a rise nmos_a
is on with VDS = 0 and holds half its inversion charge at N1, and at the end
pmos_a holds half of its own, so the channel share is half the sum of both.
The terms are listed below.

============================  ===================================  =======
Term                          Formula                              fF
============================  ===================================  =======
junction, pmos_a              AS/AD 1.107 um2, sidewall 3.09 um,   2.20
                              gate edge 5.88 um
junction, pmos_b              0.120 um2, 0.99 um, 0.42 um          0.25
junction, nmos_a              1.098 um2, 1.33 um, 7.63 um          2.40
overlap                       2 (3 x 0.038 + 4 x 0.440) + 0.008    3.76
channel share                 (3 x 4.187 + 4 x 3.561) fC / 2.28 V  11.76
drains                                                             20.36
============================  ===================================  =======

12.3.3 Wiring
~~~~~~~~~~~~~

The extraction puts eight capacitors on N1, listed below. Those to N5, x2_x
and N2 swing against N1 and count twice.

==========  ==========  ======  ==========
Net         C (fF)      Count   Load (fF)
==========  ==========  ======  ==========
VDD         3.037       1       3.037
VSS         1.234       1       1.234
x1_mid      1.016       1       1.016
EN          0.791       1       0.791
x5_mid      0.003       1       0.003
N5          1.815       2       3.631
x2_x        1.283       2       2.566
N2          0.039       2       0.079
wiring                          12.36
==========  ==========  ======  ==========

12.3.4 Comparison
~~~~~~~~~~~~~~~~~

The hand figures and the table of section 12.2 are compared below.

=======  ==========  ==========  =======
Term     Table (fF)  Hand (fF)   Ratio
=======  ==========  ==========  =======
gates    20.57       20.25       1.016
drains   20.75       20.36       1.019
wiring   12.04       12.36       0.975
total    53.36       52.97       1.007
=======  ==========  ==========  =======

``tests/test_load_table.py`` holds the hand figures as constants with the
derivation above, extracts the dco, runs the script at ss_hot and requires
each term of N1 and the total to lie between 0.70 and 1.45 of its hand
figure, so a term that is doubled or halved fails. It also requires the
coarse column of N2 and N4 to lie within the same ratios of 32 off units of
the coarseunit bench, and every node to carry exactly its groups.

13. Fast end on the R+C stand-in
================================

13.1 Stand-in
-------------

signoff extracts the stages and the coarse bank with R and C, and the fine
bank and the whole oscillator with C only, because Magic's resistance
extraction exits with signal 11 on every cell that holds a varactor.
``blocks/dco/standin.py`` therefore builds the R+C stand-in from signoff's
flat extraction. Each instance of a stage or a coarse bank is found in the
flat netlist by mapping the cell's inner nets onto flat nets whose devices
connect alike. The bottom plates of one bit connect alike, so they are
assigned by their capacitance to the nets already mapped and then swapped
in pairs wherever the difference between the cell's and the flat
netlist's capacitance falls (*Design review*, section 6, finding G3). The
instance's devices are removed, the cell's own capacitance between its
nets is taken off the flat capacitors between the nets that they reach,
and the cell's R and C extraction takes their place, with one node of each
inner net as a port so that the flat capacitors from inner nets to the top
level stay. On the committed layout 3.23 fF of the cells' 637.37 fF had no
flat counterpart (mostly bottom plate to C[0] and to VSS), and it is kept.
The stand-in fails where that share exceeds 1 %.

Each ring node's top-level route is one resistor between the output of the
stage that drives it and the rest of the node, so all of the node's wiring
and loads lie beyond it. ``blocks/dco/routes.py`` counts every met1 and
met2 square of the top cell's own metal joined to the node (area over the
0.26 um route width squared) and every via1 cut, all in series, with the
nominal values of the kit's Magic technology file (0.125 Ohm a square,
4.5 Ohm a cut). That is the most the route can hold, since the resistance
to a near load is less. Without the five route resistors the stand-in of
commit fbb89ef ran at 190.00 MHz at ss_hot, C=0, F=0, against 189.01 MHz
with them, so the routes cost 0.52 %. The
layout script writes the counts beside the GDS. They are given below for
the committed layout.

====  ============  ============  ==========  =========
Node  met1 squares  met2 squares  via1 cuts   Ohm
====  ============  ============  ==========  =========
N1    18.2          2.5           2           11.6
N2    48.3          121.6         6           48.2
N3    39.8          61.5          9           53.2
N4    57.7          63.0          8           51.1
N5    23.1          57.2          5           32.5
====  ============  ============  ==========  =========

The cells' resistances are signoff's, at the nominal variant at every
corner, so cal_error_rc is judged at nominal resistance. The kit's high
variant, which the ss_hot corner names, puts 1.44 to 1.51 times the
nominal value on a diffusion contact and 3.3 times on a via1. At a corner
of high resistance the bench therefore also prints the fastest code with
the stage resistors times 1.436, the least of the contacts' ratios, and the
routes at the high variant. That figure (fast_high_r_mhz) bounds the
corner's cost from below.

The bench has signoff extract the stages and the coarse bank from the
layouts of its own build into its own run folder, so the stand-in always
joins cells and a flat netlist of one layout. With the three cells
extracted C only and no route resistors, the stand-in gave 199.55 MHz at
ss_hot, C=0, F=0, against 200.34 MHz for the flat extraction, -0.40 %, and
the stand-in from the R and C cells with every resistor times 0.001 gave
199.54 MHz, -0.004 % from the C-only one (``tests/test_standin_agreement.py``,
which requires 0.5 % and 0.05 %, at commit 6669df8). The plain composition
of the first layout read 6 % fast (*Design review*, section 5, finding F4).

KLU stopped with "timestep too small" at the first time step of the
stand-in, and once on a flat candidate of section 13.3, where ngspice's
default sparse solver ran. The stand-in's benches use that solver. On the
flat netlist the two gave the same period to five digits. The cells'
resistors span 0.125 Ohm to about 9 GOhm (the p-well under VSS), which may
be what stops KLU. That was not shown.

13.2 Calibration on the stand-in
--------------------------------

The bench calrc builds the stand-in and runs the calibration routine on
it. The figures of ``signoff run signoff/dco.toml`` at commit 6669df8 are
given below. The CPU time is the bench's own, without the extraction of
the three cells, which signoff runs in a child process.

=========  ===========  ==========  ==========  ======  =====  =======
Corner     Code         Frequency   Error       End     Codes  CPU
=========  ===========  ==========  ==========  ======  =====  =======
tt         (4, 24)      200.06 MHz  +0.030 %    no      26     120 s
ss_hot     (0, 0)       188.92 MHz  -5.541 %    fast    4      39 s
ff_cold    (17, 28)     200.09 MHz  +0.043 %    no      39     170 s
=========  ===========  ==========  ==========  ======  =====  =======

cal_error_rc is met at tt and ff_cold and missed at ss_hot, where the
fastest code runs 5.7 % under the flat extraction's 200.3 MHz. With the
resistors at the high variant it runs at 183.59 MHz. The row stays in
signoff/pending with its figure.

13.3 Levers
-----------

Every lever below was drawn whole, extracted by signoff and measured on the
stand-in by ``python3 blocks/dco/levers_rc.py --headers DIR`` on the tree of
commit 5aaf661, with signoff's model headers of that tree. The first rows
change the sizes from the committed ones. The last three scale resistors of
the committed stand-in, which draws nothing but bounds what the stages'
contacts could give (for example shared diffusion with no contact at the
TG's inner net X or at the NAND's series node mid). The columns are C=0,
F=0 on the stand-in at ss_hot and at ss, -40 C, 1.14 V, the same on the
flat extraction at ss_hot, the schematic's C=31, F=31 at ff_cold, the fine
range at C=0 at ss_hot in coarse steps, the current at the code that the
calibration finds at tt on the flat extraction, and the dco's bounding box.

=================  =========  =========  ========  =========  =====  =========  ==========
Lever              Stand-in   Stand-in   Flat      Schematic  Fine   Current    Area
                   ss_hot     ss_cold    ss_hot    ff_cold    range  at tt      (um2)
                   (MHz)      (MHz)      (MHz)     (MHz)             (uA)
=================  =========  =========  ========  =========  =====  =========  ==========
committed          189.0      183.6      200.3     196.2      1.52   197.6      7695
stages_1p25        210.4      209.9      223.1     230.2      1.61   247.2      7854
stages_1p25_banks  202.0      200.3      214.2     200.3      1.74   246.1      8539
control_half       192.2      186.5      203.7     202.0      1.51   197.8      7695
unit_2p6           190.6      185.5      202.1     206.4      1.62   196.9      7406
k115               195.7      192.2      210.1     205.5      1.62   225.4      7934
k120               200.9      199.1      212.6     208.0      1.65   234.4      8147
k125               204.8      203.8      217.3     212.4      1.68   244.9      8167
tg_x_r             191.1      186.9      200.3     196.2      1.52   197.6      7695
nand_mid_r         190.1      184.9      200.3     196.2      1.52   197.6      7695
stage_r_half       193.6      189.5      200.3     196.2      1.52   197.6      7695
=================  =========  =========  ========  =========  =====  =========  ==========

The levers are as follows.

- stages_1p25: every finger of both stages 1.25 times as wide (2.45 um),
  counts kept.
- stages_1p25_banks: the same, with the coarse unit 3.06 um, the fine
  varactor LSB 3.31 um and the VCTRL varactor 17.64 um, which keep the
  fine range and the gain in step with the larger stages.
- control_half: the VCTRL varactor 7.06 um.
- unit_2p6: the coarse unit 2.6 um.
- k115, k120 and k125: the stages 1.15, 1.2 and 1.25 times, with the coarse
  unit 2.84, 2.88 and 2.9 um, the fine varactor 2.85, 2.95 and 3.0 um and
  the VCTRL varactor 16.24, 16.96 and 17.64 um.
- tg_x_r and nand_mid_r: the resistors of X and of mid times 0.01.
- stage_r_half: every resistor of both stages times 0.5.

Wider stages lift the fast end less than the slow end, because the fixed
wiring weighs on the fast end only, while the schematic's slow end carries
no wiring. From stages_1p25 and unit_2p6, ln f at the fast end moves 0.480
times ln of the stage width and -0.081 times ln of the unit's area, and the
schematic's slow end 0.717 and -0.485 times. Solved for the targets, 198 MHz
on the stand-in with the slow end at 197 MHz needs the stages 1.14 times
and the unit's area 1.20 times (2.997 um), and 206 MHz needs 1.27 times
(250.5 uA at tt) and 1.41 times (3.251 um). The fit leaves out the
varactors, which must grow with the stages to hold the fine range and the
gain: stages_1p25_banks reads 202.0 MHz where the fit gives 206.6 MHz.

Contacts are worth little on their own: removing the resistance of X and
mid altogether lifts the fast end 1.7 % (192.3 MHz with both), and halving
every stage resistor 2.5 %.

The coarse unit's off state was measured before, on the extracted bank
(section 4): a wider channel clearance took less than 0.1 fF from the
plate, and the switch moved into the channel under the bit lines raised the
plate's wiring from 1.89 to 2.09 fF a unit. Neither was run again on the
stand-in, because neither holds a resistor that the stand-in would add.

13.4 Targets not met
--------------------

The targets of this section are the fastest code at ss_hot and at ss,
-40 C, 1.14 V at least 206 MHz on the stand-in, with the schematic's
slowest code at ff_cold near 197 MHz, within 250 uA at tt and within the
8000 um2 of the dco. Every lever that lifts the fast end past the committed
design misses another of them. stages_1p25_banks comes closest, at
202.0 and 200.3 MHz with the schematic's slowest code at 200.3 MHz and
246.1 uA, but its bounding box is 8539 um2 in the committed floorplan. k125
reaches 204.8 MHz with the schematic's slowest code at 212.4 MHz, which the
schematic's calibration at ff_cold cannot meet. Within the committed
floorplan no candidate reaches 198 MHz, the least for cal_error_rc at
ss_hot, because that needs a coarse unit of about 3.0 um (section 13.3),
and k120, with a 2.88 um unit, already takes the dco to 8147 um2.

The committed sizes are therefore kept. The fast end on the stand-in stays
at 188.9 MHz at ss_hot and 183.6 MHz at the slow, cold crossing (section
13.3, before the swaps of section 13.1: 189.0 MHz), 8.3 % and 10.9 % under
the 206 MHz target, and cal_error_rc at ss_hot reads -5.54 %.
Reaching it needs a floorplan that holds the larger units and stages in
8000 um2. The middle band of the committed floorplan (the fine bank and
the two stage rows) is about 38 um wide inside banks 61 um wide, so that is
where the area is. Three levers were not tried: the spare unit of each
coarse array, whose top plate sits on its node with its switch off (1.9 fF
on N2 and N4, section 12.2), MOS units in place of the MIMs, and shared
diffusion drawn in the stages, which the resistor bounds above cap at
1.7 %.

The fine bank's well drivers carry no resistance in either netlist,
because the fine bank is extracted C only, and the LSB's NMOS has one
contact on each side. A probe at commit bf7a546 put each driver's contact
resistance in series with its drain in signoff's flat netlist and ran the
overlap bench's codes at ss_hot. The least fine range went from 1.4772 to
1.4754, so the drivers' contacts do not matter (*Design review*, section 6,
finding G7).

14. Layout with the fast end in hand
====================================

14.1 Floorplan and sizes
------------------------

The floorplan of *Oscillator layout*, section 1, puts X2 and X3 beside the
fine bank and the other stages in one row, which frees about 15 um of the
oscillator's height. The stages were then widened 1.25 times (fingers of
2.45 um), as the lever stages_1p25_banks of section 13.3 suggested, and
``python3 blocks/dco/size.py`` refined the banks for them with the
allowance of section 2: coarse unit 3.2 um, fine varactor LSB 2.95 um and
VCTRL varactor 15.64 um, in four passes (schematic's slowest code at
ff_cold 196.0 MHz, overlap 1.447 at C=0, gain 5.47 MHz/V).

``size.py --measured-wiring`` was then run on each layout that followed,
and met its three targets in its first pass each time, so the sizes did
not change. The wiring that it measured is given in the next table, in fF,
beside the allowance of the new cells' outlines.

=====  ==========  ============  ============  ============
Node   Allowance   Measured,     Measured,     Measured,
                   4eaddaf       4dfad24       16f43d2
=====  ==========  ============  ============  ============
N1     1.5         2.99          4.38          3.25
N2     9.5         6.90          8.16          7.54
N3     3.6         5.41          6.05          6.07
N4     4.1         6.69          6.52          6.51
N5     5.8         5.25          5.68          5.37
Total  24.5        27.24         30.79         28.74
=====  ==========  ============  ============  ============

N1 crosses between the stage rows in the new floorplan and carries twice
the wiring of the earlier one (1.39 fF), and N4 runs from the right end of
the upper row to the upper bank's port and to X5. The layout of 4dfad24
moved the VCTRL varactor into the upper row, which pushed X1 2.4 um away
from X2. Closing the upper row's gaps to the n-well spacing at 16f43d2 took
1.1 fF from N1 and lifted the fastest code on the stand-in from 204.5 to
206.0 MHz at ss_hot (section 14.2).

14.2 Stage drive
----------------

With 2.45 um fingers the stand-in's fastest code ran at 202.7 MHz at ss_hot
and 200.9 MHz at the slow, cold crossing, with 247.5 uA at tt, under the
206 MHz target and close to the 250 uA limit. The levers below therefore
move drive between the devices at about the same current. Each was drawn
whole and measured on the stand-in by ``levers_rc.run`` (the levers of
``blocks/dco/levers_rc.py``) with the sizes of commit 0cbe54e and the
model headers that ``signoff sim signoff/dco.toml cal`` wrote at commit
4eaddaf. The floorplan was that of the working tree before commit 4dfad24,
with the VCTRL varactor right of X3.

Every lever also moves the current and the schematic's slowest code, so
each is compared at the same two. The last column moves the lever's
figures to 246 uA at tt and 197 MHz for the schematic's slowest code at
ff_cold, with the slopes of section 13.3: the stage width moves the
current in proportion and ln f by 0.480 (fast end) and 0.717 (slow end)
times its log, and the coarse unit's area moves them by -0.081 and -0.485
times its log. The committed row of the table is the lever run of commit
4eaddaf.

===================  =========  =========  ========  =========  =====  =======  =========
Lever                Stand-in   Stand-in   Flat      Schematic  Fine   Current  Fast end
                     ss_hot     ss_cold    ss_hot    ff_cold    range  at tt    at 246 uA,
                     (MHz)      (MHz)      (MHz)     (MHz)             (uA)     197 MHz
===================  =========  =========  ========  =========  =====  =======  =========
2.45 um fingers      202.7      200.9      215.2     196.0      1.54   247.5    202.4
tg_3p0_nand_2p1      209.4      211.0      226.7     215.6      1.64   277.3    197.6
tg_2p75_nand_2p25    206.2      205.9      222.6     207.6      1.60   262.6    199.6
tg_2p75              208.7      208.6      224.6     210.1      1.60   269.2    199.9
tg_2p2_nand_2p95     193.7      188.4      208.5     187.6      1.48   239.3    197.2
tg_2p2_nand_3p2      195.2      189.5      209.3     189.5      1.48   244.7    196.8
tg_2p0_nand_3p45     186.8      179.0      200.5     179.8      1.43   233.8    193.2
en_6                 207.2      204.3      220.0     198.9      1.55   250.0    205.7
pass_1p5             206.7      208.0      220.0     212.2      1.64   274.8    196.1
pass_2               190.2      185.0      201.9     174.7      1.41   217.2    203.0
en_8                 209.2      205.6      222.2     200.4      1.55   251.3    207.1
en_6_pass_2          194.2      187.8      206.1     177.1      1.41   220.2    205.7
en_8_pass_2          196.5      189.4      208.4     178.4      1.42   221.3    207.5
en_8_f2p39           206.8      202.5      219.3     196.7      1.53   245.5    206.9
en_8_pass_2_f2p695   202.5      196.5      218.3     191.3      1.47   242.7    204.5
en_8_pass_2_f2p55    200.4      194.1      213.1     183.8      1.44   229.6    207.9
en_8_f2p39_pa_4      208.2      204.1      221.2     200.3      1.57   255.4    204.8
en_8_f2p39_ni_3      211.2      205.5      225.2     203.4      1.49   259.0    206.2
===================  =========  =========  ========  =========  =====  =======  =========

Moving width between the NAND and the TG stages does not help: every such
lever lands under the committed row at the same current and slow end,
because the TG stages drive the bank nodes and move the slow end with the
fast end. The NAND's EN device does help. Its gate is EN, so more of it
loads no ring node, and it lowers the resistance of the NAND's series
pull-down. Twice the fingers of the ring input (en_8) gives the most of
the levers that hold both ends, and the TG pass gates in two fingers add
about as much in the projection as the fit's error. en_8_f2p39 meets the
current and the slow end as drawn, without the projection, and is the
committed design.

14.3 End codes
--------------

The next table gives the end codes of the committed design, in MHz, on
the flat C-only extraction (the cal bench) and on the R+C stand-in (the
calrc bench), from ``signoff run signoff/dco.toml`` at commit 16f43d2. The
cal and calrc benches print the frequencies of C=0 F=0 and C=31 F=31,
which the calibration routine times before it searches. The slow, cold
crossing (ss, 1.14 V, -40 C, high R and C) on the stand-in is
``signoff sim signoff/dco.toml calrc --corner ss_hot --at temp=-40`` at
the same commit. The schematic's slowest code at ff_cold is the lever run
of en_8_f2p39 (196.7 MHz, the same as ``size.py``'s check).

=========  ==========  ==========  ==========  ==========  ==================
Corner     Flat        Flat        Stand-in    Stand-in    Stand-in, fastest,
           fastest     slowest     fastest     slowest     high-variant R
=========  ==========  ==========  ==========  ==========  ==================
tt         299.33      116.70      276.22      109.57
ss_hot     218.54      83.53       206.05      79.95       199.20
ff_cold    421.40      175.85      376.85      160.82
ss_cold    217.25      65.05       201.82      61.31       193.96
=========  ==========  ==========  ==========  ==========  ==================

The calibration met cal_error at every corner on both netlists: on the
flat extraction at (8, 23), (1, 18), (26, 3) and (1, 2) at the cold
crossing, and on the stand-in at (6, 21), (0, 12), (20, 12) and (0, 3),
every error within 0.11 %.

14.4 Monte Carlo at ss_hot
--------------------------

In the 40 samples of cal_error_mc in the same run, the fastest code on the
flat extraction ran between 216.41 MHz (sample 12) and 219.66 MHz, so the
least margin over 200 MHz is 8.2 %, and no sample stopped at an end code.
The worst calibration error was +0.312 % (sample 32). The samples were not
run on the stand-in. Scaled by the stand-in's ratio to the flat netlist at
ss_hot (206.05 / 218.54), the least sample would run at 204.0 MHz, 2.0 %
above 200 MHz; that is an estimate, not a run.

14.5 Targets
------------

cal_error_rc, cal_error_cold and cal_error_mc are met, and their rows left
signoff/pending. The design's own target of 206 MHz on the stand-in (3 %
in hand) is met at ss_hot, by 0.05 MHz, and missed at the slow, cold
crossing, where the stand-in's fastest code runs at 201.8 MHz, 2.0 % in
hand. With the resistors at the kit's high variant the bounds are
199.2 MHz at ss_hot and 194.0 MHz at the crossing, so at a high-resistance
corner the calibration would stop at the fast end, 0.4 % and 3.0 % short
of 200 MHz. signoff extracts at nominal resistance, so no row judges that.

The attempts on the fast end are those of section 13.3 (k120, k125 and
stages_1p25_banks), the floorplan of this section, the levers of
section 14.2, and the two layouts of section 14.1. The levers that remain
are those that section 13.4 names and that were not tried: the spare coarse
unit's top plate off the node (about 2 fF on N2 and on N4), MOS units and
shared diffusion in the stages, and less bottom-plate wiring in the coarse
unit, whose off units are 130 fF of the 624 fF that the ring carries at
C=0, F=0 (``load_table.py`` at commit 0cbe54e, ss_hot, with 2.45 um fingers).
