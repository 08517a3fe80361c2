# ------------------------------------------------------------------------
# standin_agree.toml  stand-in against the flat extraction, cells C only
# ------------------------------------------------------------------------
# Test case of tests/test_standin_agreement.py: the dco configuration with
# one more bench, run as
#   signoff sim tests/cases/standin_agree.toml agree --corner ss_hot
include = "signoff/dco.toml"

[[bench]]
name    = "agree"
command = "python3 benches/dco_bench.py agree --build $build --routes $build/gds/dco_routes.toml --schematic $build/netlist/dco.spice"
cell    = "dco"
