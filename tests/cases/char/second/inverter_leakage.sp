* beset_tgf_inv_1 leakage with A high and with A low
{models}
.temp 25
.include "{netlist}"

xhigh ahigh yhigh vddhigh 0 beset_tgf_inv_1
vddhigh vddhigh 0 1.2
vahigh ahigh 0 1.2

xlow alow ylow vddlow 0 beset_tgf_inv_1
vddlow vddlow 0 1.2
valow alow 0 0

.control
op
let high = -1.2 * i(vddhigh)
let low = -1.2 * i(vddlow)
let yhigh = v(yhigh)
let ylow = v(ylow)
echo "result high $&high"
echo "result low $&low"
echo "result yhigh $&yhigh"
echo "result ylow $&ylow"
.endc
.end
