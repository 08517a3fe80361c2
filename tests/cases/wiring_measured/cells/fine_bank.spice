* fine_bank, extracted by Magic (values chosen for the wiring_measured tests)
.subckt fine_bank N F[0] VDD VSS
X0 N w0 VSS sky130_fd_pr__cap_var_lvt w=2.65 l=0.18
X1 w0 F[0] VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Cw0 N VSS 4f
.ends fine_bank
