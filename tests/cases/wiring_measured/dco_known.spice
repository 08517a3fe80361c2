* dco, extracted by Magic (values chosen for the wiring_measured tests)
.subckt dco OUT EN C[1] C[0] F[0] VCTRL VDD VSS
X0 n1 n5 x1_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
X1 x2_x n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.96 l=0.35
X2 n3 n2 x3_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
X3 x4_x n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
X4 n5 n4 x5_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
X5 n2 xc2_plate0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 n4 xc4_plate0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 n2 xf1_w0 VSS sky130_fd_pr__cap_var_lvt w=2.65 l=0.18
X8 n3 VCTRL VSS sky130_fd_pr__cap_var_lvt w=3.53 l=0.18
X9 b1 n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X10 OUT b1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Cw0 EN VSS 7.5e-16
Cw1 n1 n5 5e-16
Cw2 n1 VSS 2.7e-15
Cw3 n1 x1_mid 3e-16
Cw4 n5 VSS 4.6e-15
Cw5 n1 VDD 8e-16
Cw6 n2 VSS 1.92e-14
Cw7 n1 x2_x 4e-16
Cw8 n2 n3 5e-16
Cw9 n3 VSS 3.1e-15
Cw10 n3 x3_mid 3e-16
Cw11 n3 VDD 8e-16
Cw12 n4 VSS 1.42e-14
Cw13 n3 x4_x 4e-16
Cw14 n4 n5 5e-16
Cw15 n5 x5_mid 3e-16
Cw16 C[0] n2 5e-16
Cw17 C[0] n4 5e-16
Cw18 F[0] n2 4e-16
Cw19 n2 n4 3e-16
Cw20 b1 n5 2e-16
Cw21 n3 VCTRL 1.5e-16
.ends dco
