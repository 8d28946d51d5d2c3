# test input: a rule value that is text
[rules]
Mn_c1 = "0.05"
