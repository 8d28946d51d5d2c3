# a 2 x 2 grid and a one-minute budget, for the merge tests
[grid]
slews = [0.02, 0.2]
loads = [0.001, 0.01]

[verilog]
slew = 0.2
load = 0.01

[budget]
cpu_minutes = 1

[cells.test_inv_1]
function = "!A"
