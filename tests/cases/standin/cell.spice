* Test case for tests/test_standin.py: the made-up cell inv2 (a stacked inverter, ports in the order vss y a vdd, one inner net m) and the same body as tg_stage for the route tests
.subckt inv2 vss y a vdd
X0 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 y a m vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X2 m a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
C0 y vss 0.3f
C1 m vss 0.2f
C2 a y 0.1f
.ends

.subckt tg_stage vss y a vdd
X0 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 y a m vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
X2 m a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
C0 y vss 0.3f
C1 m vss 0.2f
C2 a y 0.1f
.ends
