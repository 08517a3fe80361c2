# nilgiri-cells

nilgiri is a Python library of klayout.db layout primitives for SKY130: lvt
device wrappers, a varactor and a MIM capacitor unit drawn on raw layers,
guard rings, a met1/met2 router, a common-centroid binary capacitor array
with dummies and (to follow) a current mirror and an interdigitated pair. It
is proved by the blocks built from it. The
first block is a trimmed five-stage ring oscillator for a charge-pump PLL,
calibrated to 200 MHz at 1.2 V.

## 1 Use

Two commands set up and run everything on a fresh machine:

    make        # sets up Python, builds every layout and netlist into build/
    make test   # runs pytest, then `signoff run` on every configuration in signoff/

`make` uses the python3 on PATH where it has numpy, scipy, klayout and pytest
or where pip can install them, and otherwise, as on a distribution Python
that refuses pip installs (PEP 668), makes a virtual environment in .venv
with those packages and puts it first on PATH for everything it runs.
Layouts are written to build/gds/ by the generators and netlists to
build/netlist/, the stage and bank schematics through xschem.

Where make has made .venv, run the scripts below and `signoff run` by hand
after `. .venv/bin/activate`, since the benches that signoff starts call
python3 from PATH.

## 2 Tools

The project needs the tools below on PATH, with the SKY130 kit under
$PDK_ROOT/sky130A.

| tool | use |
|---|---|
| Python 3.11 or newer with numpy, scipy, klayout, pytest | generators, scripts and tests |
| xschem 3.4 | reference schematics and their netlists |
| ngspice 45, with libngspice | benches, with the kit's sky130.lib.spice |
| Magic 8.3, netgen | extraction and LVS, run by `signoff` |
| KLayout 0.30 | the kit's DRC deck, run by `signoff` |
| `signoff` | the project's sign-off command |

`signoff` judges what the project has built: the kit's DRC, LVS, parasitic
extraction and the specification's rows at three corners. Each configuration
signoff/NAME.toml includes the locked specification signoff/NAME.limits.toml.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that what
failed is listed in signoff/pending, whose rows are still unmet. `make test`
fails on SIGNOFF FAIL or SIGNOFF ERROR and prints the CPU time of each run.

The tests hold no DRC or LVS of their own. Every variant of a generator that
is worth judging (device sizes with and without a tap, guard rings around
small boxes) is a cell of signoff/primitives.toml, written by
blocks/primitives/samples.py. While a generator is changed, the command below
judges its layouts in seconds.

    signoff run signoff/primitives.toml --only drc

The routed device rows of blocks/primitives/routed.py (a crossed pair and a
row of six) and the 2-bit and 5-bit capacitor arrays are cells of the same
configuration. Its caparray bench gives the row caparray_ratio.

The coarse and fine banks are cells of signoff/dco.toml, laid out by
blocks/dco/banks.py from blocks/dco/sizes.toml, the same file that
blocks/dco/bank_schematics.py and blocks/dco/dco_schematic.py type the
reference schematics from. The finebank bench belongs to no row; pytest runs
it at tt through `signoff sim` and requires more capacitance at F=31 than at
F=0.

blocks/dco/sizes.toml is written by the sizing script. It draws and
extracts every candidate's cells with `signoff extract`
(blocks/dco/extracted.py), adds a top-level wiring allowance from a
placement of the cells (blocks/dco/wiring.py) and takes about ten minutes on
six cores:

    python3 blocks/dco/size.py                            # size and write sizes.toml
    python3 blocks/dco/size.py --check                    # check the committed sizes
    python3 blocks/dco/size.py --check --nominal-wiring   # the same, wiring as signoff extracts it
    python3 blocks/dco/size.py --check --measured-wiring  # the same, wiring measured on the dco layout
    python3 blocks/dco/levers.py                          # the lever study of the sizing
    python3 blocks/dco/wiring.py --measure                # wiring per um of the routed samples

After a new sizes.toml, run blocks/dco/bank_schematics.py and
blocks/dco/dco_schematic.py, and after a new stage_sizes.toml
blocks/dco/extracted.py, and commit their schematics with it
(*Oscillator sizing* gives the method and the figures). The check fails
today. On the sizing's own target, with the wiring scaled to the
high-capacitance corner, the fastest code at ss_hot runs 0.2 % under
200 MHz. On the specification, the fine range at the slow, cold crossing
(ss, 1.14 V, -40 C, high capacitance) is 1.06 coarse steps, under the 1.2
of the row fine_overlap, which holds at every corner. signoff's runs in CI
do not simulate that crossing; the row nilgiri:run:crossings in
signoff/pending carries the miss. Both figures are in the head of
blocks/dco/sizes.toml; *Oscillator sizing*, section 14, describes the
present design.

The coarseunit bench gives one coarse unit's capacitance on and off, which
tests/test_coarse_unit.py compares with the hand calculation of
blocks/dco/coarse_unit.py (doc/coarse_unit.rst).

The oscillator (cell dco) is laid out whole by blocks/dco/dco_layout.py,
which make runs after the stage and bank generators (doc/dco_layout.rst).
signoff extracts it with C only and holds the extracted netlist to the rows
cal_error, cal_error_cold, cal_error_mc, coarse_monotonic,
coarse_monotonic_mc, fine_step, fine_overlap, supply_current and area. Their
benches are the command benches of benches/dco_bench.py (cal, fine, coarse,
overlap). Each runs the calibration routine of blocks/dco/calibrate.py or a
code sweep on one ngspice session, measures at OUT and prints its CPU time a
code. Outside Monte Carlo runs a bench simulates a copy of the netlist with
alike kit fingers on the same nets joined into one instance
(blocks/dco/oscillator.py, doc/sim_budget.rst). Where 200 MHz lies beyond the fastest or the slowest code, the
calibration returns that end code with its error, and the cal bench prints
`at_end` as 1; the row judges the error. The calibration still fails where a
code runs the wrong way or its input is garbled. tests/test_cal_schematic.py
keeps the schematic held to cal_error at the three corners through
`signoff sim --schematic`. blocks/dco/wiring_measured.py compares each ring
node's extracted top-level wiring with the sizing's allowance.

signoff extracts the stages and the coarse bank with R and C, but Magic's
resistance extraction stops on every cell that holds a varactor, so the
oscillator itself is extracted with C only. The bench calrc runs the
calibration on an R+C stand-in (blocks/dco/standin.py): signoff's flat
extraction with the stages and coarse banks put back as their R and C
extractions, and each ring route as one resistor counted from its drawn
squares and vias (blocks/dco/routes.py, which the layout script runs). It
feeds the row cal_error_rc. tests/test_standin_agreement.py builds the same
stand-in from cells extracted C only and holds it to the flat extraction's
fastest code at ss_hot within 0.5 %. The fast-end levers are drawn, extracted
and measured on the stand-in by

    python3 blocks/dco/levers_rc.py --headers DIR [--only NAME ...]

where DIR holds signoff's model headers of tt, ss_hot, ff_cold and ss_cold
(doc/dco_sizing.rst, section 12).

Three kinds of item stay open as faults of the tools, each with its own
check: Magic's licon.16 marks every varactor gate as an uncontacted tap,
signoff refuses LVS of a bare guard ring, which holds no device, and Magic's
resistance extraction stops on the varactors, where the calrc bench stands
in.

Searches over the oscillator's codes run ngspice inside the Python process
through nilgiri/spice.py, which loads libngspice as the system finds it or
from NGSPICE_LIBRARY. A session parses its deck once, so one mismatch sample
serves every code, and a code is set by altering its sources before the next
transient. The transient halts just past the second timed crossing of OUT,
and the operating point starts from the parked ring (`.nodeset`): from every
node at 0 V, the kit's varactor model overflowed cosh on some extracted
netlists (doc/design_review.rst, section 5, finding F3). tests/test_cosh.py
keeps such a netlist, cut down by tools/reduce_netlist.py:

    python3 tools/reduce_netlist.py NETLIST HEADER OUT --message "out of range for cosh"

## 3 Layout

| path | contents |
|---|---|
| nilgiri/ | the library: tech, cell, device, guard, route, caparray, spice |
| blocks/primitives/ | sample cells of the generators |
| blocks/dco/ | the oscillator: schematics, sizes and the sizing script, calibration, layout scripts |
| benches/ | signoff benches |
| signoff/ | configurations, the locked specification and the pending list |
| doc/ | design review and reports |
| tools/ | set-up of make's Python, the netlist reducer |
| tests/ | pytest suite, with project-written inputs in tests/cases/ |
