five-stage ring with code sources, test deck for nilgiri.spice
* ------------------------------------------------------------------------
* ring.sp  hand-written test ring for the ngspice sessions
* ------------------------------------------------------------------------
* This deck is written by hand for the tests of nilgiri.spice and is not
* the DCO's bench. $PDK_ROOT is filled in by the test, which also appends
* the netlists of nand_stage, tg_stage, coarse_bank and fine_bank.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.2

* The kit's models are binned by finger width, so wnflag must be set for
* the multi-finger devices of the stages.
.options wnflag=1

* ------------------------------------------------------------------------
* Supply, enable and codes
* ------------------------------------------------------------------------
VDD   VDD  0  {vdd}
VEN   EN   0  PWL(0 0 0.2n 0 0.25n {vdd})

VC4   c4   0  0
VC3   c3   0  0
VC2   c2   0  0
VC1   c1   0  0
VC0   c0   0  0

VF4   f4   0  0
VF3   f3   0  0
VF2   f2   0  0
VF1   f1   0  0
VF0   f0   0  0

* ------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------
X1  N5  EN  N1  VDD  0  nand_stage
X2  N1  N2      VDD  0  tg_stage
X3  N2  EN  N3  VDD  0  nand_stage
X4  N3  N4      VDD  0  tg_stage
X5  N4  EN  N5  VDD  0  nand_stage

XCB2  N2  c4  c3  c2  c1  c0  0  coarse_bank
XCB4  N4  c4  c3  c2  c1  c0  0  coarse_bank
XFB1  N1  f4  f3  f2  f1  f0  VDD  0  fine_bank

C3  N3  0  30f
C5  N5  0  30f

* ------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------
XBN1  B1   N5  0    0    sky130_fd_pr__nfet_01v8_lvt  L=0.35  W=0.84  nf=1
XBP1  B1   N5  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35  W=1.68  nf=1
XBN2  OUT  B1  0    0    sky130_fd_pr__nfet_01v8_lvt  L=0.35  W=1.68  nf=1
XBP2  OUT  B1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35  W=3.36  nf=2
COUT  OUT  0   20f

* ------------------------------------------------------------------------
* Mismatch probe
* ------------------------------------------------------------------------
* Two like devices, each on a source of its own. Their currents differ
* only when the models draw a mismatch sample.
VPA  PA  0  {vdd}
VPB  PB  0  {vdd}
XPA  PA  PA  0  0  sky130_fd_pr__nfet_01v8_lvt  L=0.35  W=1  nf=1
XPB  PB  PB  0  0  sky130_fd_pr__nfet_01v8_lvt  L=0.35  W=1  nf=1
