# test input: garbled on line 3
[rules]
Mn_c1 = = 0.05
