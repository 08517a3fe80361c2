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
0.2 ns plus 2.2 times the guessed period at a 20 ps maximum step. The period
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

The test ``test_cpu_time_of_one_measurement`` in ``tests/test_spice.py``
times one measurement of the schematic netlist at tt, code C=16, F=16
(160.3 MHz), with a window of 2.5 guesses. Three runs on this machine gave
the figures below.

=====  ================  ============  ============
Run    Simulated (ns)    CPU (s)       ms a ns
=====  ================  ============  ============
1      15.06             0.97          64
2      15.06             1.05          70
3      15.06             0.89          59
=====  ================  ============  ============

The schematic holds the stages, 62 switched MIM units with their dummies,
16 fine varactor fingers, 4 VCTRL varactor fingers and the buffer. Most of
the time goes to the varactors, as the plan found.

The benches print their own CPU time a code (``cpu_s_per_code``, after the
session has loaded). In the run ``signoff run signoff/dco.toml`` with the
sizes of *Oscillator sizing*, section 3, they gave the figures below. Codes
at ss_hot are slow, so their windows are long.

=========  ========  ======  =============  ============
Bench      Corner    Codes   CPU a code     CPU in all
=========  ========  ======  =============  ============
cal        tt        25      0.799 s        21 s
cal        ss_hot    20      0.906 s        19 s
cal        ff_cold   37      0.722 s        27 s
fine       tt        51      0.629 s        33 s
coarse     tt        32      0.818 s        27 s
coarse     ss_hot    32      1.025 s        34 s
coarse     ff_cold   32      0.583 s        19 s
coarse     40 runs   32      0.745 s        976 s
overlap    tt        64      0.784 s        51 s
overlap    ss_hot    64      1.077 s        69 s
overlap    ff_cold   64      0.579 s        38 s
=========  ========  ======  =============  ============

No window was retried in that run. The benches used 1313 s of CPU time in
all, and signoff's spec check took 213 s of wall time on this machine's 8
cores. The whole run took 1321 s of user time.

3. Recount of the budget
========================

The budget of the plan (the architecture, section 7.2) is recounted below
from the figures of section 2. A code costs about 0.76 s at tt, 1.0 s at
ss_hot and 0.63 s at ff_cold (the means over the benches), 2.39 s over the
three corners, and 0.745 s in a Monte Carlo run at tt. The code counts of the benches not built yet are the
plan's, and the jitter run is counted at 65 ms a simulated ns.

==========================================  =====================  ===========  =========
Rows                                        Runs x codes           Source       CPU min
==========================================  =====================  ===========  =========
cal at 3 corners, fine at tt                82 + 51                measured     1.7
coarse at 3 corners and 40 Monte Carlo      43 x 32                measured     17.6
overlap at 3 corners                        3 x 64                 measured     2.6
sweep at 3 corners                          3 x 1050               counted      41.8
stage, kvco, supply at 3 corners            3 x 58                 counted      2.3
jitter at tt                                1 x 1 us               counted      1.1
residual, 200 Monte Carlo runs              200 x 6                counted      14.9
total                                                                           82.0
==========================================  =====================  ===========  =========

The plan counted 63 CPU minutes at 65 ms a ns on the extracted netlist. The
schematic alone now needs 82.0, because a measurement is 2.2 periods and
not 1.5, and because every varactor finger is an instance of its own. On 2
cores the benches would take about 41 minutes, and with the layout checks,
extraction and the four faults (about 10 minutes in the plan) about 51
minutes, over the plan's 45 and under the 60 that CI allows. The extracted
netlist will be slower still, by a factor that is not measured yet.

The benches of this step (cal, fine, coarse, overlap) cost 21.9 CPU minutes,
about 11 minutes of the CI run on 2 cores. The cost of one extracted
measurement is to be timed when the oscillator is laid out, and the benches
are to be made cheaper before the sweep is added if the recount then exceeds
45 minutes. Timing the period between falling crossings of OUT would cut a
measurement to about 1.7 periods, and the Monte Carlo coarse runs could
start from their codes' typical periods.
