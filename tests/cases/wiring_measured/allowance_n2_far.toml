# ------------------------------------------------------------------------
# allowance_n2_far.toml  N2 farthest from its allowance, above it
# ------------------------------------------------------------------------
[allowance]
N1 = 0.7
N2 = 1.7
N3 = 1.25
N4 = 3.3
N5 = 1.8
