[library]
cells = ["sa_xor2_1"]
