v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg_stage  inverter and always-on transmission gate} -260 -290 0 0 0.3 0.3 {}
T {sizes as in stage_sizes.toml} -260 -250 0 0 0.2 0.2 {}
N 120 -150 120 -180 {lab=VDD}
N 120 -90 120 -60 {lab=X}
N 80 -120 50 -120 {lab=A}
N 120 -120 150 -120 {lab=VDD}
N 120 10 120 -20 {lab=X}
N 80 40 50 40 {lab=A}
N 120 40 150 40 {lab=VSS}
N 120 70 120 100 {lab=VSS}
N 360 -150 360 -180 {lab=X}
N 360 -90 360 -60 {lab=Y}
N 320 -120 290 -120 {lab=VSS}
N 360 -120 390 -120 {lab=VDD}
N 360 10 360 -20 {lab=Y}
N 320 40 290 40 {lab=VDD}
N 360 40 390 40 {lab=VSS}
N 360 70 360 100 {lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -120 0 0 {name=MPI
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 40 0 0 {name=MNI
L=0.35
W=4.78
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -120 0 0 {name=MPT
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 40 0 0 {name=MNT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -180 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -60 1 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 50 -120 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 150 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -20 3 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 50 40 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 150 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -180 3 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 360 -60 1 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 290 -120 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -20 3 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 290 40 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 390 40 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 100 1 0 {name=l16 sig_type=std_logic lab=X}
C {ipin.sym} -220 -160 0 0 {name=p1 lab=A}
C {opin.sym} -140 -160 0 0 {name=p2 lab=Y}
C {iopin.sym} -140 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -140 -80 0 0 {name=p4 lab=VSS}
