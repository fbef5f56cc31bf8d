# our Liberty for each corner of the limits
include = "signoff/x.limits.toml"

[[corner]]
name = "tt"
lib = ["lib/test__tt_025C_1v80.lib"]

[[corner]]
name = "ss"
lib = ["lib/test__ss_100C_1v60.lib"]
