# vdd given again with the limits' own value
include = "signoff/x.limits.toml"

[[corner]]
name = "tt"
vdd = 1.8
lib = ["lib/test__tt_025C_1v80.lib"]
