* Test case for tests/test_standin.py: the cell tied in two capacitor orders (tied_bc, tied_cb), inner nets n1 and n2 alike; n1 holds 0.1 fF to b and 1 fF to c, n2 0.6 fF to b
.subckt tied_bc a b c vss
X0 n1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X1 n2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
C0 n1 b 0.1f
C1 n1 c 1f
C2 n2 b 0.6f
.ends

.subckt tied_cb a b c vss
X0 n1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X1 n2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
C1 n1 c 1f
C0 n1 b 0.1f
C2 n2 b 0.6f
.ends
