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

3. Recount of the budget
========================

The budget of the plan (the architecture, section 7.2) is recounted below
from the run at commit 0aa0ad1 in section 2. A code costs about 0.47 s at
tt, 0.61 s at ss_hot and 0.38 s at ff_cold (the means over the benches),
0.49 s on average over the three corners, and 0.543 s in a Monte Carlo run
at tt. A run loads its session in about 2 s (the cal bench's 40 runs took
9.6 s each for 15.4 codes). The code counts of the benches not built yet
are the plan's, each run with its load, and the jitter run is counted at 54
ms a simulated ns as before, since a jitter run has no crossings to halt at.
The calrc bench is counted as the cal bench at three corners on a netlist
about twice the size (*Design review*, section 5, finding F8).

==============================================  =====================  ===========  =========
Rows                                            Runs x codes           Source       CPU min
==============================================  =====================  ===========  =========
cal at 3 corners, fine at tt                    83 + 54                measured     1.1
cal_error_cold                                  1 x 4                  measured     0.1
cal_error_mc, 40 Monte Carlo runs               40 x 15.4              measured     6.4
coarse at 3 corners and 40 Monte Carlo          43 x 32                measured     12.4
overlap at 3 corners                            3 x 64                 measured     1.6
sweep at 3 corners                              3 x 1050               counted      25.8
stage, kvco, supply at 3 corners                3 x 58                 counted      1.5
jitter at tt                                    1 x 1 us               counted      0.9
residual, 200 Monte Carlo runs                  200 x 6                counted      17.5
cal_error_rc on the stand-in at 3 corners       83                     counted      1.4
total                                                                               68.7
==============================================  =====================  ===========  =========

The rest of CI was measured too. pytest took 3.0 CPU minutes (commit
b7fad68, 177 s user and 5 s system), once the schematic's cal run in pytest
left out the Monte Carlo row, which had taken it to 10.9. The primitives run
took 0.3, and the layout checks and extraction of the dco run about 0.3. The
faults that the specification names will each run one row on a faulted
layout, at most the coarse bench at three corners (51 s), so about 3 minutes
in all. The whole is about 75.3 CPU minutes, 37.7 minutes on 2 cores, inside
the plan's 45. The new rows add 7.9 CPU minutes. The rows that the count
before them held come to 60.8 CPU minutes against 75.3, though each run's
load is now counted too.

The CPU time a code varies between runs on this machine. The CI run of
commit 121b460 on a clean clone used 1579 s in its command benches, 22 %
more than the run of section 2, whose benches are the same. At that cost
the whole comes to about 90 CPU minutes, 45 minutes on 2 cores, at the
plan's edge, so the sweep must be built with the cost a code in view.

The calrc bench as built costs more than counted. In ``signoff run
signoff/dco.toml`` at commit f360583 it used 288 s of CPU time (4.8 CPU
minutes against the 1.4 counted): 26 s at ss_hot (4 codes), 110 s at tt (26
codes) and 153 s at ff_cold (39 codes). At commit 6669df8, which adds the
high-resistance figure at ss_hot and the extraction of the cells in each
run (a child process, not counted), it used 329 s. A code on the stand-in takes 3.9 to
6.2 s against about 0.5 s on the flat netlist, because the coarse banks'
R networks (3127 resistors a bank, most of them in VSS) and ngspice's default
solver, which the stand-in needs (*Oscillator sizing*, section 12), slow
every step. The command benches of that run used 1870 s in all. The whole
comes to about 79 CPU minutes, 40 minutes on 2 cores, or about 48 minutes at
the CI run's cost above, over the plan's 45. The recount with the new
netlist is the next issue's task.

The sweep remains the largest item, and the residual Monte Carlo the
second, about a quarter of it the loading of 200 sessions. If either must
be cut, the coarse Monte Carlo's codes could be stepped inside one
transient, as the issue that added the new rows suggested, saving a start
and an operating point a code.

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
