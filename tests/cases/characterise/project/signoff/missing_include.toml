include = "signoff/nosuch.limits.toml"

[[corner]]
name = "tt"
lib = ["lib/test__tt_025C_1v80.lib"]
