* coarse_bank, extracted by Magic (values chosen for the wiring_measured tests)
.subckt coarse_bank N C[1] C[0] VSS
X0 N plate0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 plate0 C[0] VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Cw0 N VSS 10f
Cw1 N C[0] 0.5f
.ends coarse_bank
