* beset_guard2_1 leakage with A high, B low and Y floating
{models}
.temp 25
.include "{netlist}"

x1 a b y vdd 0 beset_guard2_1
vdd vdd 0 1.2
va a 0 1.2
vb b 0 0

.control
op
let power = -1.2 * i(vdd)
echo "result power $&power"
.endc
.end
