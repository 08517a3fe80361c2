* Test case for tests/test_standin.py: the R+C cell rcinv, nets split into pieces NET__x; inner net k has its own node k, inner net m only pieces m__1 m__2
.subckt rcinv a y vdd vss
X0 y__1 a__1 k vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 k__1 a__1 vdd__1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 y__2 a__2 m__2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X3 m__1 a__2 vss__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
R0 y__1 y__2 10
R1 k k__1 15
R2 m__2 m__1 20
R3 a a__1 5
R4 a__1 a__2 5
C0 y__1 vss 0.1f
C1 y__2 vss__1 0.2f
C2 m__1 vss 0.05f
C3 m__2 vss__1 0.15f
C4 a__1 y__2 0.1f
C5 k__1 vdd 0.25f
C6 k y__1 0.08f
C7 y__1 y__2 1f
.ends
