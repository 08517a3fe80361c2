* routed_pair, extracted by Magic (values chosen for the wiring tests)
.subckt routed_pair A X VSS
Cw0 A VSS 1.5e-15
Cw1 A X 0.5f
Cw2 VSS X 2e-15
X0 A X VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.4 as=0.5 ps=2.4 w=2 l=0.35
.ends routed_pair
