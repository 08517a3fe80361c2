* Test case for tests/test_standin.py: a flat C-only dco with one rcinv instance u1 (IN -> OUT, inner nets net_k and net_m), where net_k-VDD holds less than the cell's k-vdd
.subckt dco IN OUT VDD VSS
X0 OUT IN net_k VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 net_k IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 OUT IN net_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X3 net_m IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Cw0 OUT VSS 1f
Cw1 net_m VSS 0.5f
Cw2 IN OUT 0.3f
Cw3 net_k VDD 0.1f
Cw4 net_k OUT 0.5f
.ends
