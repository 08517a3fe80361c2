* tg_stage, extracted by Magic (values chosen for the wiring_measured tests)
.subckt tg_stage A Y VDD VSS
X0 x A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.96 l=0.35
X1 x A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
X2 x VSS Y VDD sky130_fd_pr__pfet_01v8_lvt w=1.96 l=0.35
X3 x VDD Y VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
Cw0 A VDD 0.8f
Cw1 Y VSS 1.2e-15
Cw2 A x 0.4f
.ends tg_stage
