* beset_guard2_1 supply energy of enabling Y low, A rising with B high
{models}
.temp 25
.include "{netlist}"
.option method=gear reltol=1e-5
.model pullswitch sw vt=0.6 vh=0.1 ron=100 roff=1e15
.param ramp='{slew}n/0.6'

x1 a b y vdd 0 beset_guard2_1
vdd vdd 0 1.2
va a 0 pwl(0 0 2.6n 0 '2.6n+ramp' 1.2)
vb b 0 1.2
cl y 0 {load}p

* Y pulled up from 0.1 to 1.6 ns, then left floating until the edge at 2.6 ns
spull y rail pull 0 pullswitch
vrail rail 0 1.2
vpull pull 0 pwl(0 0 0.1n 0 0.11n 1.2 1.59n 1.2 1.6n 0)

.control
tran 1p 4.7n 0 5p
meas tran ybefore find v(y) at=2.6n
meas tran charge integ i(vdd) from=2.6n to=4.6n
meas tran standing find i(vdd) at=4.6n

let energy = -1.2 * (charge - standing * 2n)
echo "result ybefore $&ybefore"
echo "result energy $&energy"
.endc
.end
