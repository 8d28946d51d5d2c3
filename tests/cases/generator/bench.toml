# Circuits of the generator benchmark (make bench-generator), in the order of the table. kit names the kit
# cell whose width the table prints beside ours; the width itself is read from the kit's LEF.

[[circuit]]
cell = "bench_nand2"
kit = "sg13g2_nand2_1"

[[circuit]]
cell = "bench_and2"
kit = "sg13g2_and2_1"

[[circuit]]
cell = "bench_nand2_pair"

[[circuit]]
cell = "bench_gdmr_inv"

[[circuit]]
cell = "bench_gdmr_nand2"

[[circuit]]
cell = "bench_xor2"
kit = "sg13g2_xor2_1"

[[circuit]]
cell = "bench_xor2_aoi"
kit = "sg13g2_xor2_1"

[[circuit]]
cell = "bench_gdmr_xor2"
