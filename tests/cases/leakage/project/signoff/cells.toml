# a sign-off configuration whose corners, with their Liberty files, come from the included file
include = "signoff/corners.toml"

[library]
cells = ["sa_xor2_1"]
