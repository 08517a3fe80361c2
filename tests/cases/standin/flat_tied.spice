* Test case for tests/test_standin.py: a flat dco with one tied_* instance whose ports b and c both lie on T; n1 is net q (1.1 fF to T), n2 net p (0.5 fF to T, 0.1 fF short)
.subckt dco A T VSS
X0 p A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X1 q A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Cw0 p T 0.5f
Cw1 q T 1.1f
.ends
