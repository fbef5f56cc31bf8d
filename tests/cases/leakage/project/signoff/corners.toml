[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/*_tt_025C_1v80.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100
lib = ["lib/case_ss_100C_1v60.lib"]

[[corner]]
name = "ff"
process = "ff"
vdd = 1.95
temp = -40
