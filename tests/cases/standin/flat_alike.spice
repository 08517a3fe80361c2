* Test case for tests/test_standin.py: a flat dco with one pair instance, whose n1 is net q (to B) and n2 net p (to C), so that name order alone maps them wrongly
.subckt dco A B C VSS
X0 p A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X1 q A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Cw0 p C 1.2f
Cw1 q B 1.1f
.ends
