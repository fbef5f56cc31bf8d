[library]
cells = ["nokit_1"]
