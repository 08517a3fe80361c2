* nand_stage, extracted by Magic (values chosen for the wiring_measured tests)
.subckt nand_stage A B Y VDD VSS
X0 Y A mid VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
X1 mid B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.96 l=0.35
X3 Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Cw0 A VSS 1f
Cw1 A Y 0.5f
Cw2 Y VSS 2e-15
Cw3 B VSS 0.25f
Cw4 Y mid 3e-16
.ends nand_stage
