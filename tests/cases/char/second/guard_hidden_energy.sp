* beset_guard2_1 supply energy of disabling Y from high, A rising with B low
{models}
.temp 25
.include "{netlist}"
.option method=gear reltol=1e-5
.param ramp='{slew}n/0.6'

x1 a b y vdd 0 beset_guard2_1
vdd vdd 0 1.2
va a 0 pwl(0 0 0.1n 0 '0.1n+ramp' 1.2)
vb b 0 0
cl y 0 {load}p

.control
tran 1p 2.2n 0 5p
meas tran charge integ i(vdd) from=0.1n to=2.1n
meas tran standing find i(vdd) at=2.1n

let energy = -1.2 * (charge - standing * 2n)
echo "result energy $&energy"
.endc
.end
