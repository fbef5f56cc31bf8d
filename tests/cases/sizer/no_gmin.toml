[spice]
options = "abstol=1e-15"
