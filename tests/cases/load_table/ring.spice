* Hand-written flat dco for tests/test_load_table.py: the five stages with
* one element of every load group on its node, written as Magic writes the
* extraction (kit subcircuits as X lines, wiring as C lines).
.subckt dco OUT EN C[4] C[3] C[2] C[1] C[0] F[4] F[3] F[2] F[1] F[0] VCTRL VDD VSS
X0 VDD n5 n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X1 VDD EN n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X2 n1 n5 x1_mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X3 x1_mid EN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X4 x2_x n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X5 VSS n1 x2_x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X6 n2 VDD x2_x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X7 x2_x VSS n2 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X8 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X9 VDD EN n3 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X10 x3_mid n2 n3 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X11 x3_mid EN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X12 VDD n3 x4_x VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X13 x4_x n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X14 x4_x VDD n4 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X15 n4 VSS x4_x VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X16 VDD n4 n5 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X17 VDD EN n5 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X18 n5 n4 x5_mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X19 x5_mid EN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.96 l=0.35
X20 b1 n5 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.84 l=0.35
X21 b1 n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X22 OUT b1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=2.0 l=0.35
X23 OUT b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.2 as=0.56 ps=4.5 w=1.0 l=0.35
X24 n2 plate2 sky130_fd_pr__cap_mim_m3_1 l=2.74 w=2.74
X25 plate2 C[0] VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=0.35
X26 n4 plate4 sky130_fd_pr__cap_mim_m3_1 l=2.74 w=2.74
X27 plate4 C[0] VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=0.35
X28 n2 well0 VSS sky130_fd_pr__cap_var_lvt w=2.65 l=0.18
X29 well0 F[0] VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.84 l=0.35
X30 well0 F[0] VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X31 n3 VCTRL VSS sky130_fd_pr__cap_var_lvt w=3.53 l=0.18
Cw0 n1 VSS 2e-15
Cw1 n1 n5 1.8e-15
Cw2 VDD n2 3e-15
Cw3 n2 plate2 9e-16
Cw4 n2 well0 1.3e-16
Cw5 n3 VSS 4e-15
Cw6 n3 VCTRL 2.7e-16
Cw7 n4 VSS
+ 1.2e-14
Cw8 n4 plate4 9e-16
Cw9 n5 VDD 5.6e-15
Cw10 plate2 VSS 1.2e-15
.ends dco
