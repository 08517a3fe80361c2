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

The project is at the third step of the order of work (the architecture,
section 10). The oscillator's schematic, its sizing script, the calibration
routine and the cal, fine, coarse and overlap benches are built, and signoff
holds the schematic to their rows at three corners. The oscillator is not
laid out yet, so every row after extraction is still open.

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
     - In part. Every unit of coarse_bank has its own switch, and tests/test_caparray.py checks that the five bit unit cells differ only in their gate via. The caparray bench puts the extracted MSB within 0.54 % of 16 LSB at three corners with the other bits closed. With them open, floating bottom plates make it about 2 % low (*Common-centroid capacitor array*, section 4). The coarse_monotonic and fine_overlap rows on the extracted oscillator will cover the rest.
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

