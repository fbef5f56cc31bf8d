# The plan's table with one sa_xor2_1 state a bit away (11 read as 10)
[cells.sa_cmpgt_1]
pins = ["EQ_in", "GT_in", "A", "B"]
states = ["0000", "0001", "1000", "1001"]

[cells.sa_eq2_1]
pins = ["A1", "A0", "B1", "B0"]
states = ["0000", "0001", "0010", "0011"]

[cells.sa_xnor2_1]
pins = ["A", "B"]
states = ["00"]

[cells.sa_xor2_1]
pins = ["A", "B"]
states = ["00", "10"]
