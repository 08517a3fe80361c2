* Test case for tests/test_standin.py: cells with one defect each (unknown model, garbled value, wrong terminal count, no device, an inner net z with no device, no .ends last)
.subckt unknown_model y a vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
.ends

.subckt garbled y a vss
X0 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
C0 y vss 0.3xf
.ends

.subckt three_nets y a vss
X0 y a vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
.ends

.subckt empty y a vss
C0 y vss 0.3f
.ends

.subckt floating vss y a vdd
X0 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 y a m vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X2 m a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
C0 z vss 0.1f
.ends

.subckt no_ends y a vss
X0 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
