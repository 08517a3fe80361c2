..
   ------------------------------------------------------------------------
   sim_budget.rst  CPU time of the oscillator benches
   ------------------------------------------------------------------------

==========================
Simulation budget
==========================

1. Measurement
==============

Every oscillator bench measures one code at a time in a libngspice session
(``nilgiri/spice.py``), as ``blocks/dco/oscillator.py`` sets it up. The code
sources are altered, EN rises at 0.2 ns, and the transient runs at a 50 ps
maximum step with the KLU solver. The period is timed between the first two
rising crossings of OUT at VDD/2 after half a guessed period. The guess is
1.15 times the period of a measured neighbouring code, or of the bilinear
estimate from the four end codes, whichever is smaller. Before the end codes
are known it is 8 ns for the first code and a bound from the nearest end
code after that.

The window is 0.2 ns plus 2.2 guessed periods, but the transient stops
short of it. ngspice halts the run at each crossing of VDD/2 (``stop when``,
alternately below and above the level), and the session resumes it until
the second rising crossing after the skip has been passed, or until the end
of the window. A window that holds fewer than two crossings is tried again
at twice the length, at most twice more, and the benches print how often
that happened. A node that crosses more than 64 times in one window is not
a clock, and the measurement fails.

Note that OUT is high while the ring is parked. Its first edge after the
enable falls, half a period later, so the first rising crossing comes one
period after the enable and the timed period ends two periods after it. A
measurement therefore simulates about two periods of the code, where the
plan counted 1.5; before the halt it simulated the whole 2.2.

The operating point starts from the parked ring: a nodeset holds N1, N3 and
N5 at VDD and N2 and N4 at 0 V, the levels that EN low gives them. It costs
no CPU time that the benches show (0.014 s for one operating point of the
extracted oscillator with it, against 0.07 s from every node at 0 V, timed
once outside CI at commit 2a206ab), and it removes the varactor model's cosh
message (*Design review*, section 5, finding F3).

2. Cost of one measurement
==========================

The extracted oscillator, with about 750 wiring capacitors from Magic, cost
about three times as much CPU time a code as the schematic at a 20 ps step
(2.0 to 2.9 s against 0.6 to 1.1 s in the runs of commits 87c45ef and
earlier). Three changes bring a measurement back to the schematic's earlier
cost.

- The maximum step is 50 ps, not 20 ps. At tt the fastest code's period
  reads 0.14 % long on the extracted netlist against a 10 ps step
  (3.6372 ns against 3.6323 ns), and successive periods differ by up to
  0.02 %. The slowest code reads within 0.03 % of a 20 ps step. On the
  schematic's fastest code (428 MHz) the bias is 0.37 %, which
  ``test_step_bias_at_the_fastest_code`` prints and lists as a known miss.
- The deck sets ``.options klu``. The sparse KLU solver gave the same
  periods to five digits for about a tenth less CPU time.
- The benches simulate a copy of the netlist without the kit devices whose
  every terminal is on one net (``oscillator.without_idle``). The coarse
  banks' dummy switches and dummy MIM units (56 of each in the extracted
  netlist) are such devices. They carry no current, and the periods of
  five codes came out identical to the last printed digit, for 13 % less
  CPU time.

Each change was timed by measuring the same codes on the extracted netlist
of commit 87c45ef at tt in one session, once with and once without it, on
this machine while other runs shared it. The table gives the mean CPU time
a code and the frequency of C=0 F=0.

==========================  ==========  ===============  ===============
Change                      Codes       Without          With
==========================  ==========  ===============  ===============
50 ps step (20 ps before)   6           3.3 s, 275.252   1.4 s, 274.940
KLU (at 20 ps)              6           3.3 s, 275.252   2.9 s, 275.252
idle devices dropped        5           1.37 s, 274.940  1.19 s, 274.940
==========================  ==========  ===============  ===============

The six codes were C=0 F=0, C=31 F=31, C=16 F=16, C=16 F=17, C=8 F=6 and
C=8 F=7, and the five the same without C=16 F=17. The last comparison ran
at 50 ps with KLU.

The benches print their own CPU time a code (``cpu_s_per_code``, after the
session has loaded), and ``benches/cpu_report.py`` lists every run after
``make signoff``. In the run ``signoff run signoff/dco.toml`` at commit
6dc372a on the extracted oscillator they gave the figures below. Codes at
ss_hot are slow, so their windows are long.

=========  ========  ======  =============  ============
Bench      Corner    Codes   CPU a code     CPU in all
=========  ========  ======  =============  ============
cal        tt        29      0.669 s        20 s
cal        ss_hot    19      0.858 s        17 s
cal        ff_cold   35      0.652 s        24 s
fine       tt        54      0.645 s        36 s
coarse     tt        32      0.733 s        24 s
coarse     ss_hot    32      0.964 s        32 s
coarse     ff_cold   32      0.548 s        18 s
coarse     40 runs   32      0.716 s        916 s
overlap    tt        64      0.724 s        47 s
overlap    ss_hot    64      0.949 s        61 s
overlap    ff_cold   64      0.544 s        36 s
=========  ========  ======  =============  ============

No window was retried. The benches used 1230 s of CPU time in all, and the
whole run took 1245 s of user time and 3.6 minutes of wall time on this
machine's 8 cores. The same run before the three changes (commit 87c45ef,
20 ps) used 3548 s in its benches.

Halting each transient just past its second timed crossing (commit 2a206ab)
took about a third off a code. The table gives the figures of
``signoff run signoff/dco.toml`` at commit b45538e, before the halt, and at
commit 0aa0ad1, after it, as ``benches/cpu_report.py`` listed them. The run
at 0aa0ad1 also holds the new rows cal_error_cold (the cal bench at -40 C)
and cal_error_mc (the cal bench in 40 samples at ss_hot).

=========  ========  ======  ==================  ==================
Bench      Corner    Codes   b45538e, a code     0aa0ad1, a code
                             and in all          and in all
=========  ========  ======  ==================  ==================
cal        tt        29      0.681 s, 20.8 s     0.421 s, 12.7 s
cal        ss_hot    19      1.084 s, 21.4 s     0.523 s, 10.7 s
cal        ff_cold   35      0.645 s, 23.7 s     0.411 s, 15.2 s
cal        ss -40 C  4       (no row)            4.2 s in all
cal        40 runs   15.4    (no row)            9.6 s, 384 s
fine       tt        54      0.607 s, 33.6 s     0.468 s, 26.0 s
coarse     tt        32      0.771 s, 25.5 s     0.486 s, 16.4 s
coarse     ss_hot    32      1.044 s, 34.6 s     0.659 s, 21.9 s
coarse     ff_cold   32      0.609 s, 20.2 s     0.368 s, 12.6 s
coarse     40 runs   32      0.728 s, 967 s      0.543 s, 696 s
overlap    tt        64      0.664 s, 43.3 s     0.492 s, 32.2 s
overlap    ss_hot    64      0.967 s, 62.6 s     0.645 s, 42.1 s
overlap    ff_cold   64      0.476 s, 31.6 s     0.363 s, 24.0 s
=========  ========  ======  ==================  ==================

The cal bench's 40 runs took 15.4 codes on average, and its row gives the
time a run in place of a code. The command benches used 1284 s of CPU time
at b45538e and 1298 s at 0aa0ad1 with the two new rows (388 s of it
theirs, so 910 s for the rows of b45538e). No printed figure of the run moved by more than the 0.02 % by
which successive periods of one code differ: every frequency agreed within
one part in 10^5 (C=0 F=0 at tt 275.179 against 275.181 MHz), the coarse
step 1.56245 against 1.56273 %, the fine step 0.271901 against 0.27186 %
and the overlap 1.47711 against 1.47716.

Joined fingers
--------------

The extraction lists every finger of a stage device and every varactor
finger as its own kit instance, and the varactor models take most of a
step's CPU time. The benches therefore simulate a copy of the netlist
(``oscillator.active_copy``) in which kit devices of the same model,
terminals and parameters, a FET either way round, are one instance with
their multipliers summed. That is exact for the nominal models. In a Monte
Carlo sample each finger draws its own mismatch and a joined instance
would share one draw, so the copy is joined only where the model header
sets MC_MM_SWITCH to 0, and the samples keep every finger. On the
oscillator of commit 16f43d2 the copy joins 59 of the flat netlist's
instances (the fine varactor's 31 fingers into 5, the VCTRL varactor's 4
into 1, and stage fingers) and 33 of the stand-in's. The benches print the
count as joined_devices.

The table gives ``benches/cpu_report.py`` for ``signoff run
signoff/dco.toml`` at commit 16f43d2, before the change, and at commit
23618ac, after it, on the same layout. Every figure that the nominal runs
printed agreed within one part in 10^5 (C=0 F=0 at ss_hot 218.536 against
218.538 MHz), except the least coarse step at ss_hot, 1.75734 against
1.75702 %, a change of 3e-4 points. tests/test_joined_fingers.py holds the
schematic's end codes within 2 parts in 10^5 with and without joining.

=========  ========  ======  ==================  ==================
Bench      Corner    Codes   16f43d2, a code     23618ac, a code
                             and in all          and in all
=========  ========  ======  ==================  ==================
cal        tt        25      0.567 s, 14.9 s     0.261 s, 7.2 s
cal        ss_hot    20      0.652 s, 13.7 s     0.315 s, 6.9 s
cal        ff_cold   32      0.540 s, 18.0 s     0.247 s, 8.5 s
cal        ss -40 C  24      0.769 s, 19.2 s     0.336 s, 8.6 s
cal        40 runs   20.3    577 s               560 s
fine       tt        49      0.595 s, 29.9 s     0.260 s, 13.4 s
coarse     tt        32      0.627 s, 20.8 s     0.285 s, 9.7 s
coarse     ss_hot    32      0.839 s, 27.8 s     0.375 s, 12.6 s
coarse     ff_cold   32      0.466 s, 15.6 s     0.213 s, 7.4 s
coarse     40 runs   32      866 s               854 s
overlap    tt        64      0.672 s, 44.0 s     0.298 s, 19.7 s
overlap    ss_hot    64      0.887 s, 57.6 s     0.403 s, 26.4 s
overlap    ff_cold   64      0.517 s, 33.8 s     0.231 s, 15.4 s
calrc      tt        25      4.366 s, 112.5 s    3.418 s, 88.7 s
calrc      ss_hot    20      5.442 s, 120.0 s    4.004 s, 88.9 s
calrc      ff_cold   33      4.121 s, 139.5 s    3.291 s, 111.7 s
=========  ========  ======  ==================  ==================

The command benches used 2111 s at 16f43d2 and 1839 s at 23618ac, of which
the two Monte Carlo rows took 1444 and 1414 s. The whole run at 23618ac
took 31.5 minutes of user and 0.4 of system time and 5.2 minutes of wall
time on this machine's 8 cores. The stages at 16f43d2 are larger than at
0aa0ad1 (section 2), and a nominal code costs about a fifth more there
before the joining.

3. Recount of the budget
========================

The budget of the plan (the architecture, section 7.2) is recounted below
from the run at commit 23618ac, with the rows cal_error_cold, cal_error_mc
and cal_error_rc and the layout of *Oscillator layout*, section 1. A
nominal code costs 0.307 s on average over the cal, fine, coarse and
overlap benches at the three corners, and a code of a Monte Carlo run
0.67 s plus about 0.7 s to load the run's session. The benches not built
yet are counted at those costs with the plan's code counts, the jitter
run as before (0.9 CPU minutes).

==============================================  =====================  ===========  =========
Rows                                            Runs x codes           Source       CPU min
==============================================  =====================  ===========  =========
cal at 3 corners, fine at tt                    77 + 49                measured     0.6
cal_error_cold                                  1 x 24                 measured     0.1
cal_error_mc, 40 Monte Carlo runs               40 x 20.3              measured     9.3
coarse at 3 corners and 40 Monte Carlo          43 x 32                measured     14.7
overlap at 3 corners                            3 x 64                 measured     1.0
cal_error_rc on the stand-in at 3 corners       78                     measured     4.8
sweep at 3 corners                              3 x 1050               counted      16.1
stage, kvco, supply at 3 corners                3 x 58                 counted      0.9
jitter at tt                                    1 x 1 us               counted      0.9
residual, 200 Monte Carlo runs                  200 x 6                counted      15.9
total                                                                               64.3
==============================================  =====================  ===========  =========

The rest of CI was measured at the same commit. pytest took 3.4 CPU
minutes (194.6 s user and 7.8 s system, 1189 passed, 5 xfailed), and the
dco run's checks and extractions outside its benches about 1.2. The
primitives run is counted at 0.3 as before, and the faults that the
specification names at about 3 minutes, each one row on a faulted layout,
at most the coarse bench at three corners (30 s at 23618ac). The whole is
about 72 CPU minutes, 36 minutes on 2 cores, inside the plan's 45. The CI
run of commit 121b460 on a clean clone once used 22 % more CPU time in its
command benches than a run on this machine of the same benches; at that
cost the whole is 44 minutes on 2 cores.

The Monte Carlo rows, measured and counted, are 40 of the 64 minutes,
because a sample keeps every finger. The sweep is the largest nominal item
and gains most from the joining (26 minutes at the earlier cost a code).
If the count must fall further, the Monte Carlo samples are where to look.

The count before this one (commit 6669df8) came to about 79 CPU minutes,
40 minutes on 2 cores, with calrc at 329 s. A code on the stand-in costs 3.3
to 4.0 s against about 0.3 s on the flat netlist, because of the coarse
banks' R networks (2732 resistors a bank, most of them on VSS) and
ngspice's default solver, which the stand-in needs (*Oscillator sizing*,
section 13.1).

4. Runs outside CI
==================

The runs below were made while the new rows were added, on the extracted
oscillator, outside CI.

- ``signoff sim signoff/dco.toml cal --corner ss_hot --samples 40 --seed 7``
  at commit b45538e, before the fix: the routine raised OutOfRange in 14 of
  the 40 samples, and in 7 of them (seeds 70012, 70015, 70020, 70030, 70034,
  70037 and 70039) the bench stopped earlier on 'out of range for cosh'.
- The same at commits 2a206ab and 02054e1: all 40 samples have a figure,
  the worst cal_error -0.713 % (seed 70010), from -0.713 to 0.257 %, and no
  session log holds the message. at_end is 1 in 14 samples. In each of the
  40 the printed error equals 100 (f/200 MHz - 1) of the printed frequency
  within 0.01 %, and at_end is 1 exactly where the code is C=0 F=0 and the
  frequency is under 200 MHz (checked at 02054e1 from each sample's bench
  output).
- The cal bench at the fs corner (27 C, 1.2 V), through a configuration that
  includes signoff/dco.toml and adds the corner, at commit b45538e: every
  code stopped on 'out of range for cosh'. At commits 2a206ab and 02054e1:
  cal_error -0.035 % at C=6 F=23, and no message.
- ``signoff run signoff/dco.toml`` at commit 448fa3d, with the default
  seed: SIGNOFF OPEN, with only rows of signoff/pending failing.
  cal_error_mc ran from -0.968 to 0.209 %, its worst in sample 5, where
  C=0 F=0 runs at 198.06 MHz and at_end is 1, so the row is met by 0.03 %.
  at_end is 1 in 10 of the 40 samples. The CPU time a code was 10 to 40 %
  above section 2's, because a netlist reduction shared the machine, and
  the run is not used for the budget.
