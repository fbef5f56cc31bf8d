# the Elmore bench's two banded rows for the hand-made case_nand2, with the library's limits
kind = "cells"
kit = "sky130"

[[spec]]
name = "elmore_case_nand2"
figure = "elmore.case_nand2_ratio"
min = 0.75
max = 1.33

[[spec]]
name = "elmore_cap_case_nand2"
figure = "elmore.case_nand2_cap_ratio"
min = 0.75
max = 1.33
