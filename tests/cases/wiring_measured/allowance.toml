# ------------------------------------------------------------------------
# allowance.toml  sizing allowance of the wiring_measured tests
# ------------------------------------------------------------------------
[allowance]
N1 = 1.5
N2 = 7.0
N3 = 4.1
N4 = 3.7
N5 = 5.8
