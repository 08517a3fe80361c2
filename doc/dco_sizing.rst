..
   ------------------------------------------------------------------------
   dco_sizing.rst  sizes of the oscillator's banks and base load
   ------------------------------------------------------------------------

=========================
Oscillator sizing
=========================

1. Design
=========

The oscillator is the ring of five stage cells (NAND, TG, NAND, TG, NAND,
with EN on the NAND B inputs) in ``blocks/dco/dco.sch``. Its nodes carry the
loads below. Every size comes from ``blocks/dco/sizes.toml``, which
``blocks/dco/size.py`` writes, and the stage devices come from
``blocks/dco/stage_sizes.toml`` (*Ring stage sizing*). The schematic is typed
out by ``blocks/dco/dco_schematic.py``, and the banks' schematics by
``blocks/dco/bank_schematics.py``, both from the same file.

The loads of each node are listed below.

=====  ============  ==================================================
Node   Driven by     Load besides the next stage
=====  ============  ==================================================
N1     NAND (1)      base MIM
N2     TG (2)        coarse bank, fine bank
N3     NAND (3)      base MIM, VCTRL varactor (well on VCTRL)
N4     TG (4)        coarse bank
N5     NAND (5)      base MIM, output buffer
=====  ============  ==================================================

The sizes that ``size.py`` wrote are given in the next table. Widths of
MOSFETs are totals over their fingers, in um.

==================  ======================================  ===================
Entry               Device                                  Size
==================  ======================================  ===================
coarse.mim          cap_mim_m3_1 of one coarse unit         2.3 x 2.3 um
coarse.switch       nfet_01v8_lvt unit switch               W 0.42, L 0.35
fine.varactor       cap_var_lvt of the fine LSB             W 2.0, L 0.18
fine.nmos           well driver of the LSB, times 2^k       W 0.42, L 0.35
fine.pmos           well driver of the LSB, times 2^k       W 0.84, L 0.35
base.mim            cap_mim_m3_1 on N1, N3 and N5           1.38 x 1.38 um
control.varactor    cap_var_lvt on N3                       W 11.76, L 0.18
buffer              two inverters into 20 fF                0.42 / 0.84, 1.0 / 2.0
==================  ======================================  ===================

Fine bit k has a varactor 2^k times the LSB's width and a well driver 2^k
times the LSB's driver. Every varactor and driver is drawn in 1, 2, 4 or 8
equal fingers of at most 4 um, and the schematic has one varactor instance
for each drawn finger (section 7).

2. Sizing method
================

Eq. (1) of the reference paper, F = 1/(2 N td), gives a mean stage delay of
500 ps at 200 MHz with N = 5. ``size.py`` runs the stage bench
(``benches/stage.sp``) at tt with 30 fF and 90 fF on every node and fits each
stage type's delay as a line in the added load. The period is then
2 (3 td_nand + 2 td_tg), with the base load on the three NAND nodes and a
coarse unit on each of N2 and N4, which makes the three targets below linear
in the base capacitance, the coarse unit and the fine swing. That solution is
the first cut.

The first cut is refined on the whole oscillator (its xschem netlist, through
the same generators) until the three targets hold within their tolerances.

=====================================  ==========  ===========
Target                                 Value       Tolerance
=====================================  ==========  ===========
coarse code of 200 MHz at F=16, tt     9.5         0.3
f(0, 0) over f(31, 31) at tt           3.3         0.05
fine range in coarse steps, ss_hot     1.40        0.04
VCTRL gain at (10, 16), tt             10 MHz/V    1 MHz/V
=====================================  ==========  ===========

The coarse unit follows the tuning ratio, the varactor width follows the
overlap at ss_hot at C=0 (the least over the coarse codes), the VCTRL
varactor follows the gain between 0.4 V and 0.8 V, and the base MIM moves
200 MHz to its code. The fine range target is set at ss_hot because the
varactor swing is smallest there. The corners are checked afterwards with
every coarse code at F=0 and F=31, with 5 fF of extra capacitance on each
ring node at ss_hot, where wiring narrows the range, and none at ff_cold,
where it would widen it. A calibration at each corner gives the VCTRL gain
at the code found, and at tt all 32 fine codes at that code give the fine
step.

3. Results
==========

The run ``python3 blocks/dco/size.py`` on the schematic gave the figures
below, which it also writes into the head of ``sizes.toml``. The first cut
was 13.8 fF of base load, a 9.29 fF unit and a 37.2 fF fine swing, and five
refinement passes met the targets.

=========================================  ====================  ============
Figure                                     Value                 Target
=========================================  ====================  ============
coarse code of 200 MHz at F=16, tt         9.54                  9 to 10
tuning ratio at tt                         3.305                 3.2 at least
C=0, F=0 at ss_hot with wiring allowance   244.8 MHz (+22.4 %)   +5 %
C=31, F=31 at ff_cold                      170.7 MHz (-14.7 %)   -5 %
least fine range, tt / ss_hot / ff_cold    2.01 / 1.38 / 2.85    1.2
most fine range, tt / ss_hot / ff_cold     2.50 / 1.66 / 3.63
least coarse step, tt / ss_hot / ff_cold   1.88 / 1.89 / 1.80 %  0.1 %
code found at tt                           (9, 23), 200.00 MHz
fine steps at that code                    0.273 to 0.352 %      0.5 %
supply current at that code                122.1 uA              250 uA
VCTRL gain, tt / ss_hot / ff_cold          10.09 / 7.46 / 11.24  5 to 40 MHz/V
=========================================  ====================  ============

The VCTRL gain is a stretch row of the specification, and the kvco bench
that measures it is not built yet.

4. Hand calculation
===================

A stage's delay per fF of load can be estimated as VDD / (2 Ieff), where Ieff
is the mean of the currents at (VGS = VDD, VDS = VDD/2) and
(VGS = VDD/2, VDS = VDD). ``stage_run.py``'s drive deck gives these for the
NAND's pull-up and pull-down, and their mean gives 3.985 ps/fF. The stage
bench's fit gives 5.198 ps/fF, 30 % more. The estimate leaves out the input
slope, which stretches the output edge, and the drain junctions, which grow
the node. ``tests/test_size.py`` repeats the comparison and requires a ratio
between 0.7 and 1.45, so a factor of 2 or a current read at the wrong point
fails.

5. Well drivers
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

6. Fine bank node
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
moved to N2, where it shares the node with one coarse bank. The change was
reviewed as recorded in *Design review*, section 3. These runs still used one
varactor a bit (section 7), so the 0.483 % step on N1 was in part the
reversed MSB carry found in that review.

7. Varactor fingers
===================

The model of ``cap_var_lvt`` puts a gate resistance in series with the
capacitance that grows with W/L and falls with VM. One varactor of a bit's
whole width (32 um for the MSB) therefore has about 1 kOhm in series at tt,
against about 17 Ohm for the eight 4 um fingers that ``banks.py`` draws, and
Magic extracts the fingers as separate devices. With one instance a bit the
fine step from F=15 to F=16 raised the frequency at every code of the tt
bracket. Each fine bit and the VCTRL varactor are now netlisted as one
instance for each drawn finger, and ``size.py`` fails when a fine step at the
code found at tt does not lower the frequency. The sizes above were found
with the fingers netlisted so.
