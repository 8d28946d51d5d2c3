* beset_guard2_1 output capacitance in both floating states, small signal at mid-rail
{models}
.temp 25
.include "{netlist}"

* A high, B low
xhigh ahigh blow yhigh vddhigh 0 beset_guard2_1
vddhigh vddhigh 0 1.2
vahigh ahigh 0 1.2
vblow blow 0 0
vyhigh yhigh 0 dc 0.6 ac 1

* A low, B high
xlow alow bhigh ylow vddlow 0 beset_guard2_1
vddlow vddlow 0 1.2
valow alow 0 0
vbhigh bhigh 0 1.2
vylow ylow 0 dc 0.6 ac 1

.control
ac dec 10 10meg 1g
let high = -imag(i(vyhigh)) / (2 * pi * frequency)
let low = -imag(i(vylow)) / (2 * pi * frequency)
meas ac highcap find high at=100meg
meas ac lowcap find low at=100meg

let capacitance = (highcap + lowcap) / 2
echo "result capacitance $&capacitance"
.endc
.end
