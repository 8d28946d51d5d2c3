* beset_tgf_inv_1 supply energy of a rising and a falling output
{models}
.temp 25
.include "{netlist}"
.option method=gear reltol=1e-5
.param ramp='{slew}n/0.6'

* Y rising, A falling
xrise arise yrise vddrise 0 beset_tgf_inv_1
vddrise vddrise 0 1.2
varise arise 0 pwl(0 1.2 0.1n 1.2 '0.1n+ramp' 0)
clrise yrise 0 {load}p

* Y falling, A rising
xfall afall yfall vddfall 0 beset_tgf_inv_1
vddfall vddfall 0 1.2
vafall afall 0 pwl(0 0 0.1n 0 '0.1n+ramp' 1.2)
clfall yfall 0 {load}p

.control
tran 0.5p 2.1n 0 2p

* supply charge over 2 ns from the edge, less the standing current
meas tran risecharge integ i(vddrise) from=0.1n to=2.1n
meas tran riseleak find i(vddrise) at=2.1n
meas tran fallcharge integ i(vddfall) from=0.1n to=2.1n
meas tran fallleak find i(vddfall) at=2.1n

let rise = -1.2 * (risecharge - riseleak * 2n) - {load}p * 1.2 * 1.2
let fall = -1.2 * (fallcharge - fallleak * 2n)
echo "result rise $&rise"
echo "result fall $&fall"
.endc
.end
