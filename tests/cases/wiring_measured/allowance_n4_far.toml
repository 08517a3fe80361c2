# ------------------------------------------------------------------------
# allowance_n4_far.toml  N4 farthest from its allowance, below it
# ------------------------------------------------------------------------
[allowance]
N1 = 0.7
N2 = 2.7
N3 = 1.25
N4 = 4.3
N5 = 1.8
