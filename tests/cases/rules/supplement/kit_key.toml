# test input: a rule the kit file already has
[rules]
M1_a = 0.2
