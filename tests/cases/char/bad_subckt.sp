* a deck that calls a cell no netlist defines
x0 a y vdd 0 no_such_cell
vdd vdd 0 1.2
va a 0 0
.control
tran 1p 10p
quit
.endc
.end
