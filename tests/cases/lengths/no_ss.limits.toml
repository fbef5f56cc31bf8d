# limits with the tt corner only
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
