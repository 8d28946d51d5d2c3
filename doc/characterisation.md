# Characterisation

`char/` turns the netlists that `signoff extract` writes (build/extracted/CELL.spice, with the layout's wiring
capacitance) into one Liberty file per corner, build/lib/CORNER/beset_CORNER.lib, and then into Verilog models
whose delays come from the typical Liberty. It drives ngspice in batch with the kit's models (cornerMOSlv.lib,
section mos_tt or mos_ss) and the kit's compiled PSP model. The corners are read from the locked
signoff/beset.limits.toml, so the characteriser and the sign-off always simulate the same conditions.

| corner | process | VDD | temperature |
|---|---|---|---|
| tt | tt | 1.20 V | 25 C |
| ss | ss | 1.08 V | 125 C |

Tables are 7 x 7 on the kit's own index (input slew 18.6 ps to 2.507 ns, load 1 fF to 0.3 pF, in
char/cells.toml), so that our figures can be read against the kit's entry by entry. Delays run from the input's
50 % point to the output's 50 % point, and slews are the output's 20 to 80 % time. The input is a straight ramp
whose 20 to 80 % time is the table's slew. The cell functions live in char/cells.toml, and the pins come from the
committed CDL's `*.PININFO` line.

## Decks

A stimulus is one input pulsed (rising, then falling) while the other inputs are held at one side state. Every
stimulus gets one deck per input slew, and that deck holds seven copies of the cell, one for each load of the
table. Each copy has its own VDD source and its own input source, so that supply energy and input charge are read
per copy. A three-state cell gets an eighth copy for the disable delay (below).

The first slew of every stimulus runs with a generous window (12 ns after the ramp). The other six slews then run
with a window sized from that deck: the ramp, plus twice the slowest delay and four times the longest output slew
seen at the heaviest load. Each edge must settle within 2 % of its rail before its window ends, and a window that
turns out short is doubled, at most twice, before the cell fails. Every ngspice run is single-threaded
(`set num_threads=1`) and runs in its own folder under build/char, and the runs are spread over all cores.

For beset_guard2_1 there are four stimuli (A with B low or high, B with A low or high), so one corner takes 28
decks and one static deck. beset_tgf_inv_1 takes 7 decks and one static deck per corner.

## Figures

| figure | how it is measured |
|---|---|
| delay and slew | per load copy, from the input's 50 % crossing |
| three-state enable | as a delay; before the edge the pin is held for 1 ns at its level after the edge, so that the output and the stack nodes inside are driven, then returns, and the floating output is pulled to the other rail through 100 ohm for 1.5 ns and left floating for 0.2 ns before the edge, as in the arcs check's own sequence |
| three-state disable | the output is held by a source 10 % of the swing off its driven rail, and the delay ends where the current in that source falls below a tenth of its value before the edge; the current of a second copy held exactly at the rail is subtracted first, because the input edge couples into the output through the gate capacitance and would otherwise hold the current up until the ramp ends |
| internal energy | VDD times the supply charge over the edge's window, less the leakage over the window, less C times VDD squared where the supply charges the load (a rising output) |
| input energy | the same, on edges that switch no output or only disable it, as the input pin's own power with the side state as its condition |
| input capacitance | the input source's charge over the swing, at the fastest slew and the lightest load, averaged over the side states |
| output capacitance (three-state) | the charge that a source driving the floating output up and down delivers, over the swing, in every floating state |
| leakage | VDD times the supply current at the operating point of each input state |

Where an arc has several side states, each table point takes the slowest of them, and the energy tables take
their mean. A disabled output makes no edge, so its transition table repeats its delay, as the kit's three-state
cells do.

The enable hold is a convention worth knowing about. While the guard gate's output floats, the inner stack node
joined to it keeps drifting, and the longer the output has floated, the later a lightly loaded output switches on
the next enable edge. At tt, slew 1.263 ns and 1 fF, the rise from A took 30.1 ps after 0.5 ns of floating,
32.7 ps after 2.5 ns and 36.2 ps after 11 ns. The tables start the output exactly at the other rail after 0.2 ns
of float, as the sign-off's arcs check does. When the other input has just switched, its edge pushes the floating
output past the rail, so at light loads the enable delay in use is longer than the table.

A floating output's leakage is taken at the operating point, where the output sits at the level that the
leakage currents hold it (0.93 V for beset_guard2_1 with A = 1 and B = 0 at tt). Its `when` names only the
inputs. For a driven output the condition also names the output level, as the kit does.

Some edges give negative figures, and they are kept as measured. beset_guard2_1's enable rise from a slow input
has a negative delay at light loads, because the PMOS stack starts to pull up well before the input reaches
50 % and nothing fights it. A rising input also pushes charge back into VDD through the PMOS gate capacitance,
so energies of rising-input edges that draw little else (the disable of beset_guard2_1, for example) are
negative, and the falling edge's are larger by about as much.

## Verilog

`python -m char verilog` writes one model per cell from gate primitives, built from the Liberty function (and
`three_state`, as `bufif0` or `notif0`). The specify delays are the tt table entries at slew 0.0966 ns and
load 0.0234 pF, a grid point, so each delay is one table entry and can be traced back. A three-state output gets
the six delays of Verilog's order (01, 10, 0z, z1, 1z, z0), where z1 and z0 are the enable tables, 0z and 1z
the disable tables, and 01 and 10 repeat the enable figures.

## Running it

`make` extracts each cell, characterises it into build/char/CELL.json (both corners), and then writes the
Liberty and Verilog files from whichever cells got that far, so one cell that fails leaves the others
characterised. The CPU time of every ngspice run is added up and printed against the architecture's budget for
characterising two corners (15 CPU minutes); past the budget the step fails. `make views` copies the built views
into views/, which [[rebuilt]] then holds equal.

In the `.ci/run` on a fresh clone of commit b556d06 on this machine (8 cores), characterisation took 46.1 s of
ngspice CPU time for both cells at both corners (beset_guard2_1 38.3 s, beset_tgf_inv_1 7.8 s), against the
budget of 15 minutes.

## Checks

`signoff run` simulates the Liberty again: logic, liberty and arcs (one grid point per table and any sharp
bend, input capacitance, three leakage states and each pin's rise plus fall energy). What it does not simulate
has a test of our own that computes the figure a second way:

| figure | test |
|---|---|
| each table against the kit's | char on the kit's sg13g2_inv_1 at tt, whose median error must be within 10 % per table (tests/test_char_reference.py) |
| the split of energy between rise and fall, enable and input energy | second ngspice decks written in tests/test_char_second.py |
| disable delay, floating leakage, three-state output capacitance | the same |
| which table entry each Verilog delay is | tests/test_char.py |

The same comparison was also run once outside the tests, on sg13g2_inv_1 and sg13g2_nand2_1 at tt and ss with
the char of commit b556d06: the median error per table lay between -4.9 % and -0.3 %, and single entries between
-19.5 % and +12.8 %, the largest at the corners of the grid. The kit's tables come from its own extraction and
characterisation, so a few per cent apart is expected, while a swapped edge or a wrong threshold would show as
tens of per cent.
