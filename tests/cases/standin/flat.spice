* Test case for tests/test_standin.py: a flat C-only dco with two inv2 instances, u1 (IN -> N1, inner net_1_2; X1 X2 X3) and u2 (N1 -> OUT, inner net_3_4; X4 X5 X6, X5 with drain and source swapped), and top-level X0 X7 X8 and capacitors
.subckt dco IN OUT VDD VSS
X0 VSS OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=0.42 l=0.35
X1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 N1 IN net_1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X3 net_1_2 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X4 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X5 net_3_4 N1 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X6 net_3_4 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X7 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 x9_x N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Cw0 N1 VSS 0.1f
Cw1 VSS N1 0.35f
Cw2 IN N1 0.25f
Cw3 net_1_2 VSS 0.5f
Cw4 OUT VSS 2f
Cw5 N1 OUT 0.4f
Cw6 net_3_4 VSS 0.2f
Cw7 net_1_2 N1 0.05f
Cw8 IN VDD 0.7f
.ends
