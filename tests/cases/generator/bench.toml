# Circuits of the generator benchmark (make bench-generator), in the order of the table. kit names the kit
# cell whose width the table prints beside ours; the width itself is read from the kit's LEF. width is the width in
# sites at which the circuit routed in the last committed benchmark, and a wider result or none fails the run.
# target is the width in sites we aim for; a circuit wider than its target or without a route is listed under the
# table but does not fail the run.

[[circuit]]
cell = "bench_nand2"
kit = "sg13g2_nand2_1"
width = 4

[[circuit]]
cell = "bench_and2"
kit = "sg13g2_and2_1"
width = 5

[[circuit]]
cell = "bench_nand2_pair"
width = 6

[[circuit]]
cell = "bench_nand2_x2"
width = 6
kit = "sg13g2_nand2_2"
target = 6

[[circuit]]
cell = "bench_guard_x2"
width = 6
kit = "sg13g2_nand2_2"
target = 6

[[circuit]]
cell = "bench_gdmr_inv"
width = 8
target = 12

[[circuit]]
cell = "bench_gdmr_nand2"
width = 10
target = 12

[[circuit]]
cell = "bench_gdmr_nor2"
width = 10
target = 12

[[circuit]]
cell = "bench_xor2"
kit = "sg13g2_xor2_1"

[[circuit]]
cell = "bench_xor2_aoi"
kit = "sg13g2_xor2_1"
width = 8

[[circuit]]
cell = "bench_maj3"
kit = "sg13g2_a21o_1"
target = 10

[[circuit]]
cell = "bench_gdmr_xor2"

[[circuit]]
cell = "bench_gdmr_xor2_aoi"
target = 24
