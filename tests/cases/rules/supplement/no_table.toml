# test input: no [rules] table
[other]
Mn_c1 = 0.05
