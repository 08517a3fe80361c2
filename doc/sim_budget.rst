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
sources are altered, EN rises at 0.2 ns, and the transient runs to
0.2 ns plus 2.2 times the guessed period at a 50 ps maximum step with the KLU solver. The period
is timed between the first two rising crossings of OUT at VDD/2 after half a
guessed period. The guess is 1.15 times the period of a measured
neighbouring code, or of the bilinear estimate from the four end codes,
whichever is smaller. Before the end codes are known it is 8 ns for the
first code and a bound from the nearest end code after that. A window that
holds fewer than two crossings is tried again at twice the length, at most
twice more, and the benches print how often that happened.

Note that OUT is high while the ring is parked. Its first edge after the
enable falls, half a period later, so the first rising crossing comes one
period after the enable and the timed period ends two periods after it. A
measurement therefore simulates about 2.2 periods of the code, where the
plan counted 1.5.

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

3. Recount of the budget
========================

The budget of the plan (the architecture, section 7.2) is recounted below
from the figures of section 2. A code costs about 0.70 s at tt, 0.91 s at
ss_hot and 0.55 s at ff_cold (the means over the benches), 0.72 s on
average over the three corners, and 0.716 s in a Monte Carlo run at tt.
The code counts of the benches not built yet are the plan's, and the
jitter run is counted at 54 ms a simulated ns (0.70 s for the 12.9 ns of a
code at 200 MHz).

==========================================  =====================  ===========  =========
Rows                                        Runs x codes           Source       CPU min
==========================================  =====================  ===========  =========
cal at 3 corners, fine at tt                83 + 54                measured     1.6
coarse at 3 corners and 40 Monte Carlo      43 x 32                measured     16.5
overlap at 3 corners                        3 x 64                 measured     2.4
sweep at 3 corners                          3 x 1050               counted      37.8
stage, kvco, supply at 3 corners            3 x 58                 counted      2.1
jitter at tt                                1 x 1 us               counted      0.9
residual, 200 Monte Carlo runs              200 x 6                counted      14.0
total                                                                           75.3
==========================================  =====================  ===========  =========

The rest of CI was measured too. pytest took 2.2 CPU minutes (commit
7cd1b5e), the primitives run 0.3, and the layout checks and extraction of
the dco run about 0.3. The five faults that the specification names will
each run one row on a faulted layout, at most the coarse bench at three
corners (74 s), so about 3 minutes in all. The whole is about 82 CPU
minutes, 41 minutes on 2 cores, inside the plan's 45.

The sweep remains the largest item. If it must be cut further, the period
can be timed between falling crossings of OUT, the first of which comes
0.75 periods after the enable. That shortens a window from about 2.5 to
2.2 periods, but the first lap after the enable reads up to 0.05 % long at
the slowest codes.
