# a corner without its supply voltage
[[corner]]
name = "tt"
process = "tt"
temp = 25
