# vdd given again with a value that differs from the limits
include = "signoff/x.limits.toml"

[[corner]]
name = "tt"
vdd = 1.7
lib = ["lib/test__tt_025C_1v70.lib"]
