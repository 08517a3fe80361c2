* Test case for tests/test_standin.py: the schematic top of flat.spice, two inv2 instances and one cell that is not replaced
.subckt dco IN OUT VDD VSS
xu1 VSS N1 IN VDD inv2
xu2 VSS OUT N1 VDD inv2
xb OUT VSS buffer
.ends
