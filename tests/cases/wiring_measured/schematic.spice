* dco schematic for the wiring_measured tests
.subckt dco OUT EN C[1] C[0] F[0] VCTRL VDD VSS
*.PININFO OUT:O EN:I C[1]:I C[0]:I F[0]:I VCTRL:I VDD:B VSS:B
X1 N5 EN N1 VDD VSS nand_stage
X2 N1 N2 VDD VSS tg_stage
X3 N2 EN N3 VDD VSS nand_stage
X4 N3 N4 VDD VSS tg_stage
X5 N4 EN N5 VDD VSS nand_stage
XC2 N2 C[1] C[0] VSS coarse_bank
XC4 N4 C[1] C[0] VSS coarse_bank
XF1 N2 F[0] VDD VSS fine_bank
XCV3_0 N3 VCTRL VSS sky130_fd_pr__cap_var_lvt W=3.53 L=0.18 VM=1 m=1
XMBP1 B1 N5 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XMBN1 B1 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMBP2 OUT B1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMBN2 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1
.ends

.subckt nand_stage A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ends

.subckt tg_stage A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ends

.subckt coarse_bank N C[1] C[0] VSS
*.PININFO N:B C[1]:I C[0]:I VSS:B
.ends

.subckt fine_bank N F[0] VDD VSS
*.PININFO N:B F[0]:I VDD:B VSS:B
.ends
