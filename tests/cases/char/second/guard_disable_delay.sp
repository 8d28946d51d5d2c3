* beset_guard2_1 disable delay from A, with Y held 10 % of the swing off its driven rail, less the current that
* a copy held exactly at that rail draws (the input's coupling alone)
{models}
.temp 25
.include "{netlist}"
.option method=gear reltol=1e-5
.param ramp='{slew}n/0.6'

* 1 to Z, A rising with B low
xfall afall blow yfall vddfall 0 beset_guard2_1
vddfall vddfall 0 1.2
vafall afall 0 pwl(0 0 0.1n 0 '0.1n+ramp' 1.2)
vblow blow 0 0
vyfall yfall 0 1.08
xfallref afall blow yfallref vddfallref 0 beset_guard2_1
vddfallref vddfallref 0 1.2
vyfallref yfallref 0 1.2

* 0 to Z, A falling with B high
xrise arise bhigh yrise vddrise 0 beset_guard2_1
vddrise vddrise 0 1.2
varise arise 0 pwl(0 1.2 0.1n 1.2 '0.1n+ramp' 0)
vbhigh bhigh 0 1.2
vyrise yrise 0 0.12
xriseref arise bhigh yriseref vddriseref 0 beset_guard2_1
vddriseref vddriseref 0 1.2
vyriseref yriseref 0 0

.control
tran 0.2p 1.3n 0 1p
let stackfall = i(vyfall) - i(vyfallref)
let stackrise = i(vyrise) - i(vyriseref)
meas tran fallbefore find stackfall at=0.1n
meas tran risebefore find stackrise at=0.1n
meas tran fallhalf when v(afall)=0.6 rise=1
meas tran risehalf when v(arise)=0.6 fall=1

* the last crossing of a tenth of the current before the edge
let fallmark = 0.1 * fallbefore
let risemark = 0.1 * risebefore
meas tran falloff when stackfall=$&fallmark cross=last
meas tran riseoff when stackrise=$&risemark cross=last

let fall = falloff - fallhalf
let rise = riseoff - risehalf
echo "result fall $&fall"
echo "result rise $&rise"
.endc
.end
