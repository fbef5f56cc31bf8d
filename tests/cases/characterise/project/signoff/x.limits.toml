# the conditions of each corner, as in the locked limits
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100
