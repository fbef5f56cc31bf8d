# The plan's table with every state given pin by pin
[cells.sa_cmpgt_1]
pins = ["EQ_in", "GT_in", "A", "B"]
states = [
    { EQ_in = 0, GT_in = 0, A = 0, B = 0 },
    { EQ_in = 0, GT_in = 0, A = 0, B = 1 },
    { EQ_in = 1, GT_in = 0, A = 0, B = 0 },
    { EQ_in = 1, GT_in = 0, A = 0, B = 1 },
]

[cells.sa_eq2_1]
pins = ["A1", "A0", "B1", "B0"]
states = [
    { A1 = 0, A0 = 0, B1 = 0, B0 = 0 },
    { A1 = 0, A0 = 0, B1 = 0, B0 = 1 },
    { A1 = 0, A0 = 0, B1 = 1, B0 = 0 },
    { A1 = 0, A0 = 0, B1 = 1, B0 = 1 },
]

[cells.sa_xnor2_1]
pins = ["A", "B"]
states = [{ A = 0, B = 0 }]

[cells.sa_xor2_1]
pins = ["A", "B"]
states = [{ A = 0, B = 0 }, { A = 1, B = 1 }]
