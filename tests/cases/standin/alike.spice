* Test case for tests/test_standin.py: the cell pair, whose inner nets n1 and n2 connect alike and differ only by their capacitors (n1 to b, n2 to c)
.subckt pair a b c vss
X0 n1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X1 n2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
C0 n1 b 1f
C1 n2 c 1f
.ends
