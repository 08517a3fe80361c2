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

The project is at the second step of the order of work (the architecture,
section 10). The flow, the device wrappers, the guard ring, the router, the
capacitor array, the stage cells and the coarse and fine banks are built; the
oscillator itself is not. Rows R1 and R5 are covered in part by the banks, and
every other row names the test that will cover it once its part is built.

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
     - In part. fine_bank drives each well through an inverter, and tests/test_banks.py runs the finebank bench on the extracted bank at tt (signoff sim), which gave 58.5 fF at F=31 against 32.9 fF at F=0. A bench check that F=31 is slower than F=0 at three corners and routine tests with both senses will follow with the oscillator.
   * - R2 200 MHz out of reach at ff_cold
     - With a tuning ratio of 2.8 and 200 MHz at C=14, the slowest code at ff, -40 °C, 1.26 V and low capacitance reaches only 208 to 218 MHz (ring 1.47 times faster, MIM units 16 to 22 % smaller).
     - serious
     - Tuning ratio of at least 3.2 at tt with 200 MHz near C=9 or 10. The sizing script requires 5 % margin at the end codes at both extreme corners, with a wiring allowance.
     - Not built yet. The sizing script's margin report and the cal_error row before and after extraction will cover it.
   * - R3 Fine range under 1.2 coarse LSB at ss_hot
     - At ss, 125 °C, 1.14 V and high capacitance the varactor swing falls to about 0.72 of tt and the MIM unit grows by about 1.2, so 1.5 LSB at tt became 0.86 to 0.98.
     - serious
     - Fine range of 2.0 coarse LSB at tt and a fifth fine bit, keeping the fine LSB near 0.25 %. The sizing script checks the ratio at both extreme corners.
     - Not built yet. The fine_overlap row at three corners and the fine_step row at tt will cover it.
   * - R4 Neighbour check missed the best code
     - At ff_cold the fine range is about 2.3 coarse steps. One coarse search at mid fine returns c while the best code is (c+2, 1), at 10 % of target positions for 2.26 steps and up to 26 % for 3.2.
     - serious
     - Coarse searches at F=0 and at F=31 bracket the coarse code, and a fine search runs at every code in the bracket. See also S2.
     - Not built yet. Routine tests on tables with fine ranges of 1.2, 2.3 and 3.2 coarse steps and the cal_is_best row at three corners will cover it.
   * - R5 Shared bit switches broke the MSB carry
     - With one switch per bit the extracted steps run from 0.70 to 1.62 units, and at code 15 to 16 the overlap ratio falls to 0.93 at tt and about 0.53 at ss_hot.
     - serious
     - Every unit has its own switch and an identical stub of wire.
     - In part. Every unit of coarse_bank has its own switch, and tests/test_caparray.py checks that the five bit unit cells differ only in their gate via. The caparray bench puts the extracted MSB within 0.54 % of 16 LSB at three corners with the other bits closed. With them open, floating bottom plates make it about 2 % low (*Common-centroid capacitor array*, section 4). The coarse_monotonic and fine_overlap rows on the extracted oscillator will cover the rest.
   * - R6 Planted layout fault crashed the monotonicity bench
     - With bits 3 and 4 crossed the bench timed the inner net N5, which signoff does not probe on a faulted layout. The bench stopped with an error, which is not a catch.
     - serious
     - Every oscillator bench measures at the port OUT.
     - Not built yet. The fault entry for crossed bits against spec:coarse_monotonic will cover it.
   * - R7 Fixed window found no crossing at slow codes
     - A 15 ns window holds no third crossing below about 203 MHz, and slow codes at ss_hot have periods of 12 to 13 ns.
     - serious
     - Each transient stops at a time set from the expected period of its code. The measurement skips half a period and times one.
     - Not built yet. The coarse and sweep benches at ss_hot and a test that a short window raises an error will cover it.
   * - R8 CI over 60 minutes on 2 cores
     - At the measured 1.1 s a measurement (0.5 s was budgeted) one dco run costs about 125 CPU minutes, or 62 to 77 minutes on 2 cores. ``reset`` also re-parses the deck for every code.
     - serious
     - Codes change by ``alter`` without ``reset``, 20 ps maximum step, measurements of about 1.5 periods, and a tracking calibration for the 200-sample row. The recount is 63 CPU minutes (the architecture, section 7.2).
     - Not built yet. One extracted measurement will be timed before the binding benches, and CI will print each bench's CPU time at every landing.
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
     - The bracket will be widened by one coarse code on each side, clamped to 0 and 31. With monotonic codes one code is enough, and it adds about ten measurements a calibration.
     - Not built yet. Routine tests on tables whose best code is F=0 one coarse code above the bracket and F=31 one coarse code below it will cover it.
