v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand_stage  NAND stage of the ring} -260 -330 0 0 0.3 0.3 {}
T {B is EN, sizes as in stage_sizes.toml} -260 -290 0 0 0.2 0.2 {}
N 120 -190 120 -220 {lab=VDD}
N 120 -130 120 -100 {lab=Y}
N 80 -160 50 -160 {lab=A}
N 120 -160 150 -160 {lab=VDD}
N 320 -190 320 -220 {lab=VDD}
N 320 -130 320 -100 {lab=Y}
N 280 -160 250 -160 {lab=B}
N 320 -160 350 -160 {lab=VDD}
N 120 -30 120 -60 {lab=Y}
N 80 0 50 0 {lab=A}
N 120 0 150 0 {lab=VSS}
N 120 30 120 60 {lab=mid}
N 120 60 120 90 {lab=mid}
N 80 120 50 120 {lab=B}
N 120 120 150 120 {lab=VSS}
N 120 150 120 180 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -160 0 0 {name=MPA
L=0.35
W=7.17
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -160 0 0 {name=MPB
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MNA
L=0.35
W=9.56
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 120 0 0 {name=MNB
L=0.35
W=19.12
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -220 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -100 1 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 50 -160 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 150 -160 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -220 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 1 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 250 -160 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 350 -160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -60 3 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 50 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 150 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 0 {name=l12 sig_type=std_logic lab=mid}
C {lab_pin.sym} 50 120 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 150 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 180 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {ipin.sym} -220 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -220 -160 0 0 {name=p2 lab=B}
C {opin.sym} -140 -200 0 0 {name=p3 lab=Y}
C {iopin.sym} -140 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -140 -80 0 0 {name=p5 lab=VSS}
