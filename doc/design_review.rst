..
   ------------------------------------------------------------------------
   design_review.rst  faults found in the plan and their cover
   ------------------------------------------------------------------------

=============
Design review
=============

The design under review is the five-stage ring oscillator of nilgiri-cells, a
DCO for a charge-pump PLL on SKY130 at 1.2 V with alternating NAND and
transmission-gate stages, 5-bit coarse and fine banks and one analog control
input (VCTRL). Each fault found in its plan is kept here with its failing case,
its fix and the test or run that covers it.

The oscillator is laid out whole, and signoff holds its C-only extraction to
the rows of the cal, fine, coarse and overlap benches at three corners. The
sizing runs on the extracted cells (section 4). Section 5 keeps the faults
found on the first layout at the slow corners.

1 Findings on the architecture
==============================

The findings of *Design review of the architecture*, section 1, are listed below
with the fix now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Fine code ran the wrong way
     - A varactor with its well at VDD stays at low capacitance, so a raised F bit raised the frequency and the search went to the wrong end (misses of 2 % and more at tt).
     - serious
     - Each fine bit drives its varactor well through an inverter. The routine reads the sense of both codes from their end values and stops with an error where one is wrong.
     - In part. fine_bank drives each well through an inverter. The routine stops with an error when either code runs the wrong way at its ends (tests/test_calibrate.py, both senses), and the cal bench runs it at three corners on the schematic. The check after extraction waits for the layout.
   * - R2 200 MHz out of reach at ff_cold
     - With a tuning ratio of 2.8 and 200 MHz at C=14, the slowest code at ff, -40 °C, 1.26 V and low capacitance reaches only 208 to 218 MHz (ring 1.47 times faster, MIM units 16 to 22 % smaller).
     - serious
     - Tuning ratio of at least 3.2 at tt with 200 MHz near C=9 or 10. The sizing script requires 5 % margin at the end codes at both extreme corners, with a wiring allowance.
     - In part. blocks/dco/size.py reports +21.9 % at ss_hot (with 5 fF of wiring a node) and 14.7 % below 200 MHz at ff_cold (doc/dco_sizing.rst), and cal_error/schematic holds at three corners. The row after extraction waits for the layout.
   * - R3 Fine range under 1.2 coarse LSB at ss_hot
     - At ss, 125 °C, 1.14 V and high capacitance the varactor swing falls to about 0.72 of tt and the MIM unit grows by about 1.2, so 1.5 LSB at tt became 0.86 to 0.98.
     - serious
     - Fine range of 2.0 coarse LSB at tt and a fifth fine bit, keeping the fine LSB near 0.25 %. The sizing script checks the ratio at both extreme corners.
     - In part. fine_overlap/schematic holds at three corners (least 1.37 coarse steps at ss_hot) and fine_step/schematic at tt. The rows after extraction wait for the layout.
   * - R4 Neighbour check missed the best code
     - At ff_cold the fine range is about 2.3 coarse steps. One coarse search at mid fine returns c while the best code is (c+2, 1), at 10 % of target positions for 2.26 steps and up to 26 % for 3.2.
     - serious
     - Coarse searches at F=0 and at F=31 bracket the coarse code, and a fine search runs at every code in the bracket. See also S2.
     - In part. tests/test_calibrate.py returns the best code of tables with fine ranges of 1.2, 2.3 and 3.2 coarse steps at 200 target positions each. The cal_is_best row waits for the sweep bench.
   * - R5 Shared bit switches broke the MSB carry
     - With one switch per bit the extracted steps run from 0.70 to 1.62 units, and at code 15 to 16 the overlap ratio falls to 0.93 at tt and about 0.53 at ss_hot.
     - serious
     - Every unit has its own switch and an identical stub of wire.
     - In part. Every unit of coarse_bank has its own switch, and tests/test_caparray.py checks that the five bit unit cells differ only in their gate via. The caparray bench puts the extracted MSB within 0.65 % of 16 LSB at three corners with the other bits closed, and with them open floating bottom plates make it 2.05 to 3.01 % low (clean-clone CI run of f852e51; *Common-centroid capacitor array*, sections 3 and 4). The coarse_monotonic and fine_overlap rows on the extracted oscillator will cover the rest.
   * - R6 Planted layout fault crashed the monotonicity bench
     - With bits 3 and 4 crossed the bench timed the inner net N5, which signoff does not probe on a faulted layout. The bench stopped with an error, which is not a catch.
     - serious
     - Every oscillator bench measures at the port OUT.
     - In part. The cal, fine, coarse and overlap benches time OUT. The fault entry for crossed bits against spec:coarse_monotonic waits for the layout.
   * - R7 Fixed window found no crossing at slow codes
     - A 15 ns window holds no third crossing below about 203 MHz, and slow codes at ss_hot have periods of 12 to 13 ns.
     - serious
     - Each transient stops at a time set from the expected period of its code. The measurement skips half a period and times one.
     - In part. tests/test_spice.py requires an error from a window a third of the period and from one 30 ps short of the second crossing, and the coarse and overlap benches run at ss_hot on the schematic. The sweep bench is not built yet.
   * - R8 CI over 60 minutes on 2 cores
     - At the measured 1.1 s a measurement (0.5 s was budgeted) one dco run costs about 125 CPU minutes, or 62 to 77 minutes on 2 cores. ``reset`` also re-parses the deck for every code.
     - serious
     - Codes change by ``alter`` without ``reset``, 20 ps maximum step, measurements of about 1.5 periods, and a tracking calibration for the 200-sample row. The recount is 63 CPU minutes (the architecture, section 7.2).
     - In part. Every command bench prints its CPU time a code, and doc/sim_budget.rst recounts the budget from the schematic. The extracted measurement is timed with the layout.
   * - R9 Charge pump switches divided its current
     - At ss_hot a source switch with no replica divides the output by 1 + gm Ron. With gm near 0.42 mS the 18 µA bound needs Ron of 260 Ω or less, and 0.30 V of headroom leaves no room for a cascode.
     - moderate
     - An always-on replica switch in each reference branch, and output devices with L near 1 µm.
     - Not built yet. The up_current and down_current rows and the current_mismatch stretch row will cover it.

2 Further cases on the plan
===========================

The two cases below were checked by reading the architecture (sections 2.3,
2.6, 6.2 and 8) and the specification and by working the numbers.
Nothing was simulated. Both cases hold for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 Verilog-A model has no VCTRL term
     - The model has only base, coarse and fine terms for each corner (the architecture, section 8). At the calibrated code, VCTRL from 0.4 V to 0.8 V at 20 MHz/V moves the extracted circuit by 8 MHz (4 %) while the model stays at 200 MHz. A PLL built on the model has zero oscillator gain and cannot lock. model_match still passes because the sweep holds VCTRL at one value. Holds.
     - serious
     - The model will carry a VCTRL term for each corner, fitted to the extracted netlist over 0.3 V to 0.9 V. The compiled model is compared with the kvco bench at both of its control voltages.
     - Not built yet. A comparison of the compiled model with the kvco bench at 0.4 V and 0.8 V will cover it.
   * - S2 Coarse bracket leaves out a neighbour code
     - Take f(9,0) = 216.5, f(10,0) = 207.9 and f(11,0) = 199.98 MHz with fine steps of 0.54 MHz at C=9 and 0.5 MHz at C=10. The F=0 search ends at C=10 and the F=31 search at C=9 (199.76 MHz). The fine searches return (10,16) at 199.9 MHz (0.05 %), while (11,0) at 199.98 MHz (0.01 %) is never tried, so cal_is_best fails. F=31 just above 200 MHz one code below the bracket fails the same way. Holds.
     - serious
     - The bracket is widened by one coarse code on each side, clamped to 0 and 31 (blocks/dco/calibrate.py).
     - tests/test_calibrate.py returns (11, 0) for the numbers of this case. The case with F=31 one code below the bracket cannot arise with monotonic codes, because the F=31 search already ends on the last code at or above the target; its test returns the best code as well.

3 Review of the fine bank's node and the sizing
===============================================

The sizing moved the fine bank from N1 to N2, scaled its well drivers with
the bit weight and added base MIM capacitors on N1, N3 and N5
(*Oscillator sizing*, sections 5 and 6). These changes to the plan were
reviewed once, by a reviewer who had no part in them and was given the
requirements, the plan, the change and read access to the project's files.
The reviewer worked the cases below on the schematic with the sizes of the
first sizing on N2 (base 2.22 um, unit 2.26 um, varactor LSB 2.0 um, one
varactor a bit). The review's findings and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1 One stage delay a type cannot predict the ring
     - N2 (coarse and fine banks) and N4 (coarse bank) differ at every code, so the two TG stages have no common load. Rings with the fine bank on both TG nodes, or on neither, miss the real ring by -12.1 % at (9, 23) tt and -26.4 % at (0, 31) ff_cold, or by +14.3 % and +43 %, before any error of the delay bench itself. The eq1_prediction limit is 15 %.
     - serious
     - The stage bench will measure five stage delays, each stage driven by a copy of its predecessor and loaded by its own node's banks at the code and a copy of its successor, so stage 3 sees N2's slow edge.
     - Not built yet. The stage bench at (0, 0) and (31, 31) at three corners and the eq1_prediction row, whose pending reason names this fix.
   * - D2 Fine MSB carry ran the wrong way
     - Each fine bit was one varactor of the bit's whole width, and the model's gate resistance grows with W/L (about 1.06 kOhm for a 32 um device at tt, against about 17 Ohm for its eight drawn fingers). F 15 to 16 raised the frequency at every coarse code of the tt bracket (204.380 to 204.500 MHz at C=9) and by 0.34 to 0.40 % at C=0 at every corner. The fine bench reports the largest step by size, so a rise of up to 0.5 % would have passed fine_step.
     - moderate
     - Each fine bit, and the VCTRL varactor, is netlisted as its drawn fingers of at most 4 um, one instance a finger. size.py fails when a fine step at the calibrated code does not lower the frequency, and the fine bench prints the least step with its sign.
     - The sizing check gives fine steps from 0.258 to 0.333 % at the code found at tt (doc/dco_sizing.rst), and fine/schematic prints least_step_pct.
   * - D3 KVCO under its stretch row
     - With a 4 um VCTRL varactor the gain from 0.4 V to 0.8 V at the calibrated code was 3.40 MHz/V at tt, 2.48 at ss_hot and 3.89 at ff_cold, against 5 to 40 MHz/V.
     - moderate
     - size.py sizes the VCTRL varactor for 10 MHz/V at tt and reports the gain at every corner.
     - The sizing check (doc/dco_sizing.rst). The kvco bench is not built yet.
   * - D4 Least overlap at a crossing
     - At ss, -40 C, 1.14 V with high capacitance and 5 fF of wiring a node the fine range is 1.257 coarse steps at C=0, against 1.32 at ss_hot.
     - minor
     - The sizing target at ss_hot was raised from 1.35 to 1.40 coarse steps.
     - The crossing runs outside CI, still pending (nilgiri:run:crossings).
   * - D5 Restart after parking stopped the simulator
     - At ss, -40 C with (31, 31), EN high, low at 60 ns and high again at 80 ns stops with 'timestep too small' in a fine varactor at a 20 ps maximum step. It runs at 10 ps, and with F=0. It happened with the fine bank on N1 as well.
     - minor
     - None in the benches, which start every code from the operating point. A start-up or parking bench must use a 10 ps maximum step.
     - Not run in CI; listed here until such a bench exists.
   * - D6 Current above the plan's estimate
     - The supply current at the 200 MHz code at tt is 122.6 uA, against the plan's 105 uA estimate and 120 uA sizing target. The specification allows 250 uA.
     - minor
     - None needed. The computed figure is given in *Oscillator sizing*, section 3.
     - supply_current/schematic at tt.

The reviewer also worked the cases below on the schematic, and they held.

==========================================  ==================================================
Case                                        Result
==========================================  ==================================================
start-up and parking, four corner codes     first N1 edge 0.04 to 0.13 ns after EN, parked
                                            nodes within 1 mV of their rails, 0.9 uA at most
N2 edges at ss_hot, (31, 31)                swing 0.113 to 0.997 V, the ring runs, and the
                                            charge a cycle matches the switched capacitance
well bounce of the scaled drivers           10 mV at ss_hot (31, 31), 43 mV at ff_cold (0, 0)
first period against the tenth              within 0.008 % at three corners
coarse and fine terms of a model            adding the terms in period errs by at most 1.17 %
coarse-bank faults                          bits 3 and 4 crossed: +27.3 % at C 15 to 16, tt;
                                            half the MSB dropped: +31.7 %, ss_hot
calibration against its bracket             the routine's code is the bracket's best at
                                            three corners
area                                        near the plan's 3300 um2
==========================================  ==================================================


4 Review of the sizing on extracted cells
=========================================

The sizing moved from the schematic to the extracted cells with a computed
top-level wiring allowance, and the coarse bank, the fine bank, the stages
and the base load changed with it (*Oscillator sizing*, sections 2 to 5).
These changes were reviewed once, by a reviewer who had no part in them and
was given the requirements, the plan, a description of the change and read
access to the project's files. The reviewer ran the cases below in a copy of
the project, on the sizes of commit 340a9b9. The findings and their fixes
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1 The +5 % target at ss_hot cannot be met under the schematic's target
     - The coarse unit is set by the schematic's slowest code at ff_cold (197.6 MHz), and the ff_cold margin after extraction is 7.6 to 10.4 % at every wiring factor, so ff_cold never binds. From a 2.66 um to a 2.56 um unit the schematic's slow end rose 7.4 MHz and the extracted fast end at ss_hot only 1.2 MHz. The fast end at ss_hot was 205.0 MHz with nominal wiring, 192.0 MHz with wiring scaled by 1.20 and 181.5 MHz with the bound factor of 1.385. Reaching 210 MHz would take about 12, 46 and 78 fF less load at code 0. signoff judges the rows with nominal wiring, where (0, 10) reaches 200 MHz at ss_hot.
     - serious
     - ``size.py --check`` also runs the fastest code at ss_hot with nominal wiring and fails under 205 MHz, so cal_error after extraction keeps a code at 200 MHz with 2.5 % to spare. The +5 % target with scaled wiring stays as the issue set it, and its miss is recorded with the best figure (*Oscillator sizing*, section 5).
     - ``size.py --check`` (nominal_ss_fast), and tests/test_size.py with a case just under 205 MHz.
   * - E2 The wiring per um was fitted to routed length but applied to Steiner length
     - The routed samples' drawn length is 1.6 to 3.1 times the Steiner length of their pins, 3.9 to 8.5 um more on each two-pin net. routed_row6's N4 has 10.23 um of Steiner length, for which the method gave 1.56 fF against 2.90 fF extracted (less the terminal metal). Twice the allowance moved the fast end at ss_hot with nominal wiring from 205.0 to 199.1 MHz.
     - serious
     - wiring.py adds the routed samples' overhead, 2.797 um a pin (routed less Steiner length, over the samples' 16 pins), to each node's Steiner length before the slope of 0.153 fF/um. The allowance over the five nodes rose from 15.1 to 21.9 fF (*Oscillator wiring allowance*).
     - tests/test_wiring.py re-measures the slope and the overhead through signoff within 3 % and checks each node's allowance against the Steiner-only figure plus overhead times pins times slope.
   * - E3 The corner factor is neither a bound nor realistic
     - 1.385 is metal1's area ratio, while the file's sidewall ratios fall to 0.70 to 0.86 and some overlaps rise to 2.3, and the factor also scaled the metal4-over-metal3 wiring inside each MIM. The unit's hand model at the high and low variants gave the plate's wiring at 1.201 and 0.810 of nominal, and with 1.20 the fast end at ss_hot was 192.0 MHz against 181.5 MHz.
     - moderate
     - The coarse plates' wiring lines are scaled by the unit's hand model at the Magic file's high and low variants (coarse_unit.py: to AC ground 1.201 and 0.810, to N 2.090 and 0.700). The rest of the wiring keeps the bound of 1.385 and 0.784, and the fastest code at ss_hot is also run with nominal wiring (E1).
     - tests/test_coarse_unit.py (the factors lie within the file's statement ratios, and a constructed file gives known factors) and tests/test_extracted.py (each wiring line takes its own scale).
   * - E4 The slow, cold crossing thins the fine range
     - At ss, 1.14 V, -40 C with high capacitance the least fine range was 1.272 coarse steps at C=0 (nominal wiring), 0.877 of ss_hot's least, and the fast end 203.4 MHz, 1.6 MHz under ss_hot's.
     - moderate
     - ``size.py --check`` sweeps that crossing (ss_cold) as a fourth corner, prints its fast end, least fine range and least coarse step, and fails under 1.2 coarse steps, the specification's limit.
     - ``size.py --check``, and tests/test_size.py with a case just under 1.2. The crossing runs of nilgiri:run:crossings stay open.
   * - E5 The VCTRL varactor was larger than the stretch row needs
     - The 7 MHz/V target at (16, 16) at tt gave 7.38 to 11.21 MHz/V at the codes found, 48 % above the 5 MHz/V floor, and a 15.6 um varactor raised the fast end at ss_hot from 205.0 to 208.1 MHz.
     - minor
     - The gain target at (16, 16) at tt was lowered to 5.5 MHz/V.
     - ``size.py --check`` prints the gain at the code found at each corner and fails outside 5 to 40 MHz/V.
   * - E6 The plan's figures are out of date
     - The architecture still lists base MIMs on N1, N3 and N5, an area of 3300 um2 and a current of 105 uA. The placement takes 7170 um2 and the current is 193 uA.
     - minor
     - *Oscillator sizing* and *Oscillator wiring allowance* give the present design and figures. The architecture is the project's shared plan and is not edited here.
     - None beyond those reports.

The reviewer also worked the cases below, and they held.

==========================================  ==================================================
Case                                        Result
==========================================  ==================================================
cal_error on the schematic at ff_cold       -0.09 % at (31, 25), six fine codes to spare; the
                                            slow end can rise 2.3 % (3.9 sigma of mismatch)
other rows on the schematic                 fine_overlap 1.449, coarse_monotonic 1.78 %, its
                                            40 samples 1.868 to 1.892 %, fine_step 0.264 %
supply current                              193.3 uA extracted at (8, 11), 192.2 to 194.3 uA in
                                            six mismatch samples; 274.8 uA at ff_cold on the
                                            schematic, which no row covers
area                                        placement outline 7170 um2 against 8000 um2
identical unit wiring                       top plate to N 0.824 to 0.926 fF a unit, the
                                            bottom plate 1.817 to 1.896 fF
coarse unit bench against the hand model    on 16.718 against 16.727 fF, off 1.948 against
                                            1.956 fF
==========================================  ==================================================


5 The fast end at the slow corners
==================================

The first layout of the oscillator (main at b45538e) was run outside CI on
signoff's flat C-only extraction and on a ring built from signoff's R and C
extraction of each cell, and one reviewer then worked the fix through the
plan (the architecture, section 6.5). The findings of *Design review of the
architecture*, section 5, are listed below with their fixes and cover.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1 Contact resistance takes the fastest code at ss_hot under 200 MHz
     - With the stages and the coarse bank extracted R and C, C=0 F=0 at ss_hot fell from 213.21 to 202.89 MHz (-4.84 %) on the semi-extracted ring, mostly in the stages' source and drain contacts. The flat C-only extraction reads 200.3 MHz, so the layout would reach about 190 MHz. Magic's resistance extraction exits with signal 11 on every cell that holds a varactor.
     - serious
     - A 'tool:' row for the R and C extraction of the oscillator, an R+C stand-in with the bench calrc and the locked row cal_error_rc, a load table at the fastest code, and a design with 3 % in hand on the stand-in.
     - The calrc bench in every signoff run, with the stages and coarse bank extracted R and C. It meets cal_error_rc at tt and ff_cold and reads -5.50 % at ss_hot (189.0 MHz at C=0, F=0, signoff run at f360583), so dco:spec:cal_error_rc stays in signoff/pending with that figure. The load table and the levers are in *Oscillator sizing*, section 12. The 3 % target is missed (same section).
   * - F2 The calibration refused end codes within 1 %
     - In 40 samples at ss_hot (seeds 70001 to 70040) the fastest code ran at 198.57 to 201.98 MHz, yet the routine raised OutOfRange in the 14 samples under 200 MHz.
     - serious
     - The routine returns the end code with its error and the end it stopped at, and the row judges the error. It still raises where a code runs the wrong way.
     - tests/test_calibrate.py with targets 0.5 % and 1.5 % past each end, tests/test_dco_bench.py on the cal bench's figures, and cal_error_mc in every signoff run, which has a figure in all 40 samples.
   * - F3 A varactor model message stopped the benches
     - At fs (27 C, 1.2 V) every code, and 7 of the 40 samples at ss_hot, stopped on 'out of range for cosh' from the VCTRL varactor while the operating point was solved.
     - moderate
     - The operating point starts from the parked ring (a nodeset of N1 to N5), so the first Newton step no longer takes the varactor's gate far off and the message does not come. Every ngspice error still stops a run, and a nodeset on a node that does not exist is read as one.
     - tests/test_cosh.py on a netlist cut down from the extracted oscillator at fs, which gives the message without the starting point and the same periods as with it, and stops on any other error; tests/test_spice.py on a nodeset of a missing node. The cal bench at fs and in the seven samples ran in the runs outside CI that *Simulation budget*, section 4, names.
   * - F4 A stand-in composed from cells flatters the design
     - The schematic top level with the extracted cells and the measured wiring as capacitance to ground read 203.2 MHz at ss_hot where the flat extraction reads 200.3 MHz.
     - serious
     - The stand-in keeps the flat extraction's top level and coupling, and with its cells C only it must give the flat fastest code at ss_hot within 0.5 %.
     - tests/test_standin_agreement.py: with the three cells extracted C only the stand-in reads 199.64 MHz against the flat 200.34 MHz at ss_hot (-0.35 %).
   * - F5 A model matched to the C-only netlist runs 5 to 8 % fast
     - Resistance costs 4.84 to 7.62 % over the end codes and corners, so a model within 0.5 % of signoff's netlist lies about twice the 3 % limit from the R+C estimate.
     - serious
     - A second parameter set fitted to the R+C stand-in, compared with it at the end codes and the 200 MHz code of each corner within 3 %.
     - Not built yet. A goal of the calrc bench, with the Verilog-A model.
   * - F6 An accepted end code can lie beyond VCTRL's reach
     - At ss_hot KVCO is 5.24 MHz/V, so the loop adds at most 0.79 %. A sample at 198.2 MHz passes cal_error_mc but reaches only 199.77 MHz at 0.9 V.
     - moderate
     - The cal bench prints at_end, and the band-select state machine must treat an end code that VCTRL cannot cover as a failed calibration. A fastest code 3 % above 200 MHz removes the case.
     - The at_end figure of the cal bench in every signoff run. The state machine follows in the next release.
   * - F7 A 3 % target at the slow end spends the fast end
     - About 0.51 % of the fast end is lost for each 1 % taken from the slow end, so a slowest code of 194 MHz at ff_cold costs about 1.1 MHz at ss_hot.
     - moderate
     - The schematic's slowest code at ff_cold stays at the sizing's 197 MHz target.
     - ``size.py --check``.
   * - F8 The new rows take CI over 45 minutes on 2 cores
     - A cal run at ss_hot takes 19 codes and 17 s, so the new rows add about 13 CPU minutes to the plan's count of 82, about 47.5 minutes on 2 cores.
     - moderate
     - Each measurement's transient halts just past the second rising crossing that it times, in place of running to the end of its window. The periods are the same to the printed digits.
     - The recount in *Simulation budget*, section 3, and the CPU time of every bench that CI prints.
   * - F9 Top-level wire resistance is larger than one route's estimate
     - The five ring routes hold 143 um, about 19 ps a period (0.38 %), where one route's 3 ps had been counted.
     - minor
     - The stand-in carries each ring route's resistance as a resistor computed from its drawn layers, length and vias.
     - The calrc bench. blocks/dco/routes.py counts each route's met1 and met2 squares and via1 cuts in series (11.6 to 53.2 Ohm on the committed layout), tested in tests/test_routes.py against hand figures.

6. Review of the R+C stand-in
=============================

The stand-in, its bench calrc, the route resistors and the lever study
(*Oscillator sizing*, section 13) were worked by one fresh reviewer given
the requirements, the plan and a description of the change at commit
5aaf661. The reviewer ran the stand-in at ss_hot with edited resistors and
probed the net mapping and the route geometry, and did not run signoff or
pytest. The findings are listed below with their fixes and cover.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1 The stand-in takes nominal resistance at a corner of high resistance
     - At ss_hot, C=0, F=0 the committed stand-in reads 189.01 MHz. The stage resistors times 1.47 give 184.88 MHz, the routes at the high variant 187.46 MHz, and both 183.40 MHz, so a layout at 198.5 MHz would meet cal_error_rc and run 2 to 3 % slower at the corner's own resistance.
     - serious
     - The row stays on signoff's extraction, which is at the nominal variant at every corner. At a corner of high resistance the calrc bench also prints fast_high_r_mhz, the fastest code with the stage resistors times the least high-to-nominal ratio of a diffusion contact (1.436) and the routes at the high variant, and the sizing report says that the row is judged at nominal resistance.
     - fast_high_r_mhz in every signoff run: 183.59 MHz against 188.92 MHz (``signoff sim signoff/dco.toml calrc --corner ss_hot`` at commit 6669df8). The fast-end target is judged against both.
   * - G2 The bench's cells are not tied to its run
     - calrc read the cells from build/signoff/dco/netlists whatever the run's build folder or output folder, so ``signoff sim --out X`` paired a new flat netlist with old cells, and a candidate with redrawn contacts would have kept the old stage resistance.
     - serious
     - The bench has signoff extract the three cells from the layouts of its own build folder into its own run folder, as the configuration's stagepex asks.
     - The calrc command of signoff/dco.toml, and tests/test_dco_bench.py, where a bench without its build folder, routes or schematic fails.
   * - G3 Two pairs of bottom plates were crossed
     - In XC2 two bit-3 and two bit-4 plates of the edge column and the next were mapped onto each other's places, because the assignment left out the capacitance between plates of one bit. Mapping by position gave 188.918 MHz against 189.007 MHz and removed the 0.077 fF shortfalls between plates that are not neighbours.
     - minor
     - After the assignment, pairs of alike nets are swapped, one pair or two at once, wherever the difference between the cell's and the flat netlist's capacitance falls, counting the capacitance within a group.
     - tests/test_standin.py, a chain of five alike nets told apart only by their capacitance to each other, in both orders, which the assignment alone gets wrong. On the committed layout the stand-in reads 188.92 MHz at ss_hot and no shortfall lies between plates that are not neighbours.
   * - G4 A shortfall of any size passed
     - The report summed only shortfalls of 0.05 fF or more (2.97 fF where the whole was 3.30 fF). A flat netlist with its couplings lumped to ground would have left about 637 fF of the cells counted twice.
     - moderate
     - The stand-in fails where the cells' capacitance that the flat netlist lacks exceeds 1 % of the capacitance taken off, and prints the whole sum.
     - tests/test_standin.py at 0.99 and 1.01 of a case's share. The committed layout lacks 3.23 fF over 159 pairs, 0.51 % of 637.37 fF.
   * - G5 The agreement test held capacitance only
     - Nothing checked where the flat capacitors attach to the R networks (an inner net's first piece, or its labelled node).
     - moderate
     - The agree bench also builds the stand-in from the R and C cells with every resistor times 0.001, which must give the C-only stand-in's figure within 0.05 %.
     - tests/test_standin_agreement.py: 199.54 against 199.55 MHz (-0.004 %), and 199.55 against the flat extraction's 200.34 MHz (-0.40 %).
   * - G6 A route's resistance is a bound
     - 30 single via1 cuts hold 135 of the 196.6 Ohm of the five routes, and N2's 48.2 Ohm is put ahead of all of its loads, although NAND 3's gate lies about 12 Ohm from the driver. Removing every route resistor gives 190.00 MHz, so the routes cost 0.52 %.
     - minor
     - Kept as the most the route can hold, and named as a bound.
     - *Oscillator sizing*, section 13.1.
   * - G7 The fine bank's well drivers carry no resistance
     - The LSB's well driver has one contact on a 0.42 and 0.84 um device, and the fine bank is extracted C only, so neither netlist holds its contact resistance and the fine range at ss_hot (1.52 at C=0) may read high.
     - minor
     - None needed. A probe put each driver's contact resistance in series with its drain (two contact columns, 185 Ohm an n+ cut and 585 Ohm a p+ cut, over the cuts that the device's width holds) in signoff's flat netlist, and ran the overlap bench's codes at ss_hot.
     - The probe at commit bf7a546, outside CI and not kept in the repository: the least fine range went from 1.4772 to 1.4754 (-0.12 %), *Oscillator sizing*, section 13.4.

