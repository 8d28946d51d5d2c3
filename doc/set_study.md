# SET study

The SET study asks whether a BESET cell is harder to upset than the kit cell it replaces. Three benches in
`set/` run under `signoff run` as `[[bench]]` commands, once per cell and corner (tt and ss), on the netlists that
`signoff extract` writes, so the wiring capacitance of the real layout is in every figure. The kit counterparts
(sg13g2_inv_1 for beset_tgf_inv_1, sg13g2_nand2_1 for beset_guard2_1 and beset_gdmr_nand2_1, sg13g2_a21o_1 for
beset_maj3_1, sg13g2_buf_1 for beset_stbuf_1) are benched the same way, and `[[goal]]` rows in
signoff/beset.toml compare the two. The strike, the charge range, the loads, the pulse widths and the
timing are stated once, in `set/strike.toml`, with their sources.

| bench | stimulus | figure |
|---|---|---|
| `python3 -m set.qcrit CELL` | double-exponential current (5 ps rise, 50 ps fall) on one source or drain node | least charge that moves the output across VDD/2 (fC) |
| `python3 -m set.pulse CELL` | straight-ramped pulse (18.6 ps slew) on one sensitised input | widest input pulse after which the output never crosses VDD/2 (ps), least over every case and for each sense |
| `python3 -m set.hysteresis CELL` | straight ramp of 1 ms from VSS to VDD and back, on a cell of one input | input level at the output's crossing of VDD/2 on each ramp (V), and their difference (mV) |

These follow the stimuli of the talk "Gate-Level Techniques for Mitigation of Single Event Transients (SETs) in
Combinational Circuits" (section 4, analysis methodology).

## Critical charge

The bench strikes every node that touches a source or drain, other than the rails and the inputs. The polarity
follows the diffusion and not the held level: an n-diffusion strike draws current out of the node, a
p-diffusion strike drives it in, and a node with both kinds is struck both ways. This matters on inner stack
nodes. In beset_guard2_1 at A = B = 0 the NMOS stack node floats below VSS after the input edge, and only the
n-diffusion strike moves Y.

Every input state that the function allows is benched, and the held level is set by a transient. The inputs
start at the opposite levels and switch at 0.2 ns. The strike comes at 2 ns at the light load and at 8 ns at the
heavy one, after the output has settled at that load even at ss, and the run ends 1 ns and 2 ns after it. Each
middle load has its own times in set/strike.toml (2 to 6 ns, and windows of 1 to 2 ns). A case
whose output is not within 10 % of VDD of its rail at the strike fails the bench.
A floating state of beset_guard2_1 (A and B differ) is reached from each driven neighbour and holds that
neighbour's level. These states are reported apart, because a strike there meets only the node's own
capacitance, and they do not enter the cell's figure.

The output carries the lightest (1 fF) and the heaviest (300 fF) load of our Liberty tables, the same for our
cell and the kit cell, and for two cells also the middle loads where they were found softer than the kit cell:
23.4 and 64.8 fF for beset_gdmr_nand2_1 and sg13g2_nand2_1, 108 and 180 fF for beset_stbuf_1 and sg13g2_buf_1.
set/strike.toml names every load of the index, and the bench's `--loads` picks among them. The other loads
were run once outside CI (doc/cells.md).

Each case first runs at the top of the range (1000 fC, more than twice 300 fF times VDD). A case that does not
upset there costs that one run and is reported as above the range. Otherwise the charge is bracketed from the
node's netlist capacitance times VDD, and bisected in log charge to 2 %. The cases whose lower end still lies
below the least upper end go on to 0.5 %, because at the heavy load the output stage dominates and cells land
within a few per cent of each other. The figure is the least upper end over nodes, polarities and driven states.

Under `signoff run` each bench runs with `--least-only`, as the BESET architecture (section Build and CI) asks
of CI. At each load the driven single strikes run in rising order of their capacitance times VDD, and each first
strikes at the least upper charge found so far instead of the top of the range. A case that does not upset there
lies above the least, costs that one run and is written to the table as above the least; one that upsets is
bisected as above. The figure is the same least upper end, found with fewer runs. The floating states and the
split strikes have figures of their own and are bisected in full. The full table of every node, which the study
needs, comes from the bench without the option, run outside CI.

Each input history runs in one ngspice process in pipe mode. Every step is `reset`, then `alter` of the load and
of the struck node's charge, then `tran`, because an `alter` before `reset` is lost. The whole table goes to
`build/set/CELL/qcrit_CORNER.csv`.

## Results

The figures are from the `signoff run` of signoff/beset.toml on the build that this page was committed with
(the new layouts), and from `python3 -m set.qcrit` run outside signoff with the same settings and corner headers on the
`signoff extract` netlists of the layouts of commit 99e9e62 (the old layouts). The ratio is ours over the kit's.
Each goal needs more than 1.005.

| cell | corner | load | old layouts (fC) | new layouts (fC) | kit cell (fC) | ratio, new | weakest case, new |
|---|---|---|---|---|---|---|---|
| beset_tgf_inv_1 | tt | 1 fF | 10.07 | 23.46 | 15.51 | 1.513 | Y, n-diffusion, A = 0 |
| beset_tgf_inv_1 | tt | 300 fF | 202.1 | 225.1 | 216.7 | 1.039 | Y, n-diffusion, A = 0 |
| beset_tgf_inv_1 | ss | 1 fF | 6.914 | 15.93 | 10.08 | 1.580 | Y, n-diffusion, A = 0 |
| beset_tgf_inv_1 | ss | 300 fF | 176.6 | 191.9 | 185.8 | 1.033 | Y, n-diffusion, A = 0 |
| beset_guard2_1 | tt | 1 fF | 9.756 | 17.83 | 13.30 | 1.341 | Y, n-diffusion, A = B = 0 |
| beset_guard2_1 | tt | 300 fF | 202.1 | 217.8 | 210.0 | 1.037 | Y, n-diffusion, A = B = 0 |
| beset_guard2_1 | ss | 1 fF | 6.716 | 11.95 | 8.625 | 1.385 | Y, n-diffusion, A = B = 0 |
| beset_guard2_1 | ss | 300 fF | 176.1 | 186.7 | 180.5 | 1.034 | Y, n-diffusion, A = B = 0 |

The weakest case of sg13g2_inv_1 is Y struck on its n-diffusion at A = 0, and that of sg13g2_nand2_1 is Y struck
on its p-diffusion at A = B = 1 (held low by the series NMOS), at both corners and loads. With the old layouts,
beset_tgf_inv_1 reached 0.65 to 0.69 of the kit's charge at the light load and 0.93 to 0.95 at the heavy one,
and beset_guard2_1 0.73 to 0.78 and 0.96 to 0.98.

beset_guard2_1's floating states, reported apart:

| corner | load | least charge (fC) | case |
|---|---|---|---|
| tt | 1 fF | 3.043 | p1, p-diffusion, A = 1, B = 0, held 0 (Y 3.044) |
| tt | 300 fF | 184.7 | Y, n-diffusion, A = 0, B = 1, held 1 |
| ss | 1 fF | 2.595 | Y, p-diffusion, A = 1, B = 0, held 0 |
| ss | 300 fF | 166.2 | Y, n-diffusion, A = 0, B = 1, held 1 |

These are from the `signoff run` of the build that adds beset_maj3_1 and beset_stbuf_1, where the light-load
strike comes at 2 ns. With the strike at 15 ns (the run of a693f16) the light-load figures were 2.914 and 2.379 fC.
A floating Y keeps only the level that its neighbour state left and leaks away from it, most likely why the
earlier strike needs up to 9 % more charge. The heavy-load figures did not move.

## Sizing

Both cells were sized on this bench. We first ran candidates on their CDL (no wiring) at tt and ss, with the
inverter, the gate or the stacks repeated one to three times, then built the chosen ones and benched their
extracted netlists. The reasons are written beside the sizes in cells/.

- beset_tgf_inv_1 is two inverters and three transmission gates in parallel. A single inverter leaves Y's
  restoring current too weak at the heavy load. Two inverters with two gates passed the goals but filtered
  31.4 ps at tt, below the 33.2 ps of the old layout, and the third gate loads n1 and Y enough to bring the
  filtering back.
- beset_guard2_1 has every device doubled. Doubling only the PMOS stack left A = B = 1 level with the kit's
  weakest state (ratio 1.002 at tt and the light load on the CDL), inside the 0.5 % tolerance.

## The GDMR NAND2 and the split strike

beset_gdmr_nand2_1 is benched beside sg13g2_nand2_1 in the same way. A single strike on either replica never
upsets it within the range, because the guard gate holds g while r1 and r2 disagree. What remains is the guard
gate's output g, the inverter's output Y, and a particle that reaches both replicas at once. For that last case
the bench has a split strike. The generator's report (build/beset/CELL.json, `replica_drains`) names the nearest
pair of matching replica nodes in each row of the chosen layout, and the bench puts half of one strike's charge
on each node of the pair, with the same shape and at the same instant, polarised by the row (out of both nodes
in the NMOS row, into both in the PMOS row). It bisects the total charge over the driven states at both loads and
prints it as `qcrit_split_LOAD_fc`, apart from the single-node figure. Split strikes never enter the cell's
figure or the goals. The names in the report keep the circuit's spelling and Magic writes inner nets in lower
case, so the bench matches them without regard to case and fails on a name that matches two nodes.

| corner | load | least single-node charge (fC) | sg13g2_nand2_1 (fC) | ratio | split strike (fC) | weakest split case |
|---|---|---|---|---|---|---|
| tt | 1 fF | 14.12 | 13.30 | 1.061 | 40.30 | r1 and r2, PMOS row, A = B = 1 |
| tt | 300 fF | 217.0 | 210.0 | 1.033 | above 1000 | |
| ss | 1 fF | 10.43 | 8.625 | 1.209 | 28.89 | r1 and r2, PMOS row, A = B = 1 |
| ss | 300 fF | 186.0 | 180.5 | 1.030 | above 1000 | |

These are from the `signoff run` of the build that adds beset_maj3_1 and beset_stbuf_1, with the strike times of
each load, where the nearest pairs were X0_n1/X1_n1 in the NMOS row and r1/r2 in the PMOS row, both 2.55 um apart.
The run of a693f16, with the strike at 15 ns at both loads, gave the same single-node figures and 40.74 fC for the
split strike at tt. The stack nodes' split strike upsets the cell from 56.44 fC at tt and 40.78 fC at ss (A = 1,
B = 0). At the heavy load every split strike is above the range, because a pulse
on g must then discharge or charge 300 fF through the inverter. So even a strike shared equally by the two
replicas needs about three times the kit cell's charge at the light load.

The split figure does not depend on the distance, since the bench has no model of the substrate. The distance in
tech/template.toml was chosen from the same case run on the cell's CDL before layout (28.84 fC at ss and the light
load, 40.78 fC at tt). We assume that a second drain at a distance d collects exp(-d / 0.5 um) times the charge
of the struck one. This sharing length is our own assumption, not a measurement of SG13G2. A strike centred on one
drain then gives the other Q / (1 + exp(d / 0.5 um)), and both replicas are upset once that reaches half the
split figure. We asked that this takes at least the 1000 fC top of the range, as a strike on one replica node
does, which gives d = 0.5 um x ln(2 x 1000 / 28.84 - 1) = 2.12 um. The extracted layout's split figure at ss
(28.89 fC) gives the same distance to within 1 nm.

## Sizing of the GDMR NAND2

The guard gate and the output inverter were sized together on flat CDL netlists of candidates (no wiring, each
source and drain given 0.29 um of diffusion), with `python3 -m set.qcrit` run outside signoff at all seven loads
of the Liberty index or at the four middle ones, with the corner headers of signoff/beset.toml and the strike
times of 55242ae. A PMOS wider than 1.12 um does not fit the row, so a wider stack is written as parallel
copies of the series pair, which share the inner node. The kit row is sg13g2_nand2_1's extracted netlist under
the same bench. The width is the generator's lower bound for the circuit (its column bound and the two edge
sites); three times sg13g2_nand2_1 is 12 sites.

| guard PMOS pairs | guard NMOS pairs | inverter | least width (sites) | tt at 1 / 23.4 / 39 / 64.8 / 108 / 180 / 300 fF (fC) | layout |
|---|---|---|---|---|---|
| sg13g2_nand2_1 | | | 4 | 13.30 / 31.84 / 43.09 / 60.70 / 89.12 / 135.1 / 210.0 | |
| 1 | 1 | kit | 10 | 13.73 / 17.86 / 19.42 / 21.76 / 29.79 / 61.88 / 216.4 | routes at 13 sites (the cell) |
| 2 | 2 | kit | 12 | 15.76 / 32.66 / 35.43 / 40.24 / 58.78 / 126.1 / 216.4 | not tried |
| 3 | 2 | kit | 13 | 15.76 / 35.25 / 42.82 / 47.72 / 60.89 / 124.4 / 216.4 | none within 4 columns above the bound |
| 4 | 2 | kit | 15 | 15.76 / 35.25 / 44.48 / 49.30 / 62.73 / 122.8 / 216.4 | not tried |
| 3 | 3 | kit | 14 | - / - / 46.80 / 59.74 / 86.81 / 140.4 / - | none within 4 columns above the bound |
| 3 | 4 | kit | 16 | - / - / 46.80 / 61.38 / 88.95 / 140.4 / - | not tried |
| 3 | 2 | NMOS 0.4 um | 13 | - / - / 41.32 / 56.75 / 87.05 / 132.7 / - | not tried |
| 3 | 2 | NMOS 0.5 um | 13 | - / - / 44.69 / 57.06 / 87.28 / 137.8 / - | not tried |
| 3 | 3 | NMOS 0.5 um | 14 | - / - / 44.69 / 58.94 / 87.99 / 137.8 / - | not tried |
| 4 | 3 | NMOS 0.5 um | 15 | 13.76 / 33.21 / 44.69 / 62.62 / 91.39 / 137.8 / 212.9 | none within 8 columns (with kit inverter) |
| 4 | 4 | kit | 16 | 15.50 / 35.06 / 46.80 / 64.86 / 93.90 / 140.4 / 216.4 | none within 8 columns above the bound |

"NMOS 0.4 um" and "0.5 um" narrow the inverter's NMOS, with its PMOS at the kit's 1.12 um. Four PMOS pairs with
four NMOS pairs, or with three and the 0.5 um inverter NMOS, exceed sg13g2_nand2_1 at every load at tt; at ss
the first gave 10.05 / 26.53 / 36.39 /
52.10 / 77.50 / 118.4 / 185.5 fC against the kit's 8.625 / 24.09 / 33.59 / 48.89 / 73.55 / 113.9 / 180.5, with
Y struck on its n-diffusion the weakest case at every load. The same circuit written as four separate guard gates,
each with its own inner nodes, gave the same figures at both corners. The layouts were searched with the
library's options, with the default 16 placements and 16 layouts a column count ("within 4 columns") or with 64
of each ("within 8 columns", 1 h 26 min for four PMOS and three NMOS pairs, 1 h 35 min for four and four, each
up to 1.3 GB), and the four separate guard gates also found none within 4 columns. Every candidate that exceeds
the kit cell at the middle loads is wider than three times its width, so the cell keeps the kit's widths and is
listed in signoff/pending as softer at 23.4 to 180 fF (doc/cells.md). A stronger inverter moves the weak spot
to the heavy load: with the inverter doubled, g struck on its p-diffusion at A = 0, B = 1 drives Y down through
the stronger NMOS from 42.8 fC at tt and 300 fF.

## The voter and the Schmitt buffer

Both cells were sized on the critical-charge bench, first on flat CDL netlists of candidates at tt (no wiring),
then built and benched on their extracted netlists under `signoff run`. The CDL runs were made with
`python3 -m set.qcrit` outside signoff, with the strike at 15 ns at both loads, before the strike times of each
load were set (below). In both cells the weak spot is the same. At the heavy load the output node's figure is
mostly the load itself (300 fF times half of VDD is 180 fC), so an output stage equal to the kit cell's ties
with it, and a stronger output stage makes the inner node yn the weak one. A strike that flips yn then swings
the load across sooner, and because the strike's current decays exponentially, the charge that lasts long enough
shrinks fast as the output stage grows.

Candidates of beset_stbuf_1 on the CDL at tt, against sg13g2_buf_1's 16.06 fC (light) and 216.4 fC (heavy):

| series stacks | feedback devices | output stage | 1 fF (fC) | 300 fF (fC) | weakest case at 300 fF |
|---|---|---|---|---|---|
| one | kit widths | kit inverter | 14.90 | 28.22 | yn, p-diffusion, A = 1 |
| one | 0.3 um | kit inverter | 13.96 | 112.6 | yn, p-diffusion, A = 1 |
| one | 0.3 um | two kit inverters | 16.83 | 30.94 | yn, p-diffusion, A = 1 |
| two | kit widths | kit inverter | 15.84 | 189.3 | yn, p-diffusion, A = 1 |
| two | 0.3 um | kit inverter | 15.84 | 216.4 | Y, n-diffusion, A = 1 |
| two | 0.3 um | two kit inverters | 27.02 | 64.98 | yn, p-diffusion, A = 1 |
| two | 0.5 um | two kit inverters | 27.32 | 54.93 | yn, p-diffusion, A = 1 |
| two | 0.3 um | kit inverter and a 0.5 um PMOS | 21.22 | 222.7 | yn, n-diffusion, A = 0 |
| two | 0.3 um | kit inverter and a 0.3 um PMOS | 19.94 | 224.1 | Y, n-diffusion, A = 1 |
| two | 0.5 um | kit inverter and a 0.3 um PMOS | 19.94 | 224.1 | Y, n-diffusion, A = 1 |

With single stacks, yn held low at A = 1 is restored through two series NMOS while the feedback NMOS lifts
their inner node n1, so a strike on yn keeps it high for hundreds of picoseconds. The last row's output stage
and feedback devices are the cell's. At the middle loads its two stacks were not enough: a strike on yn's
n-diffusion at A = 0 turns on the feedback PMOS, which pulls p1 towards VSS and starves the pull-up that should
restore yn, and the output stage then swings 108 to 180 fF. Candidates at every load of the index, on the CDL
at tt with the strike times of 55242ae, against sg13g2_buf_1's extracted netlist:

| PMOS stacks | NMOS stacks | feedback | tt at 1 / 23.4 / 39 / 64.8 / 108 / 180 / 300 fF (fC) | weakest case at 180 fF |
|---|---|---|---|---|
| sg13g2_buf_1 | | | 16.25 / 22.26 / 24.40 / 30.39 / 44.75 / 108.5 / 216.8 | |
| two | two | 0.5 um | 19.83 / 30.20 / 31.88 / 33.74 / 38.63 / 64.80 / 224.1 | yn, n-diffusion, A = 0 |
| two | two | PMOS 0.3 um | 19.83 / 30.36 / 32.22 / 34.48 / 41.01 / 70.28 / 224.1 | yn, p-diffusion, A = 1 |
| three | two | 0.5 um | 19.83 / 38.22 / 39.59 / 41.23 / 47.59 / 74.80 / 224.1 | yn, p-diffusion, A = 1 |
| three | two | PMOS 0.3 um | 19.83 / 37.91 / 39.27 / 40.78 / 47.33 / 75.00 / 224.1 | yn, p-diffusion, A = 1 |
| three | three | 0.5 um (chosen) | 19.57 / 39.82 / 44.96 / 48.11 / 58.62 / 116.6 / 224.1 | yn, n-diffusion, A = 0 |
| three | three | NMOS 0.3 um | 19.57 / 39.82 / 44.60 / 47.72 / 58.31 / 117.6 / 224.1 | yn, n-diffusion, A = 0 |
| three | four | 0.5 um | 19.41 / 39.71 / 46.07 / 49.30 / 61.05 / 119.8 / 224.1 | yn, n-diffusion, A = 0 |

Every candidate has the kit inverter and a 0.3 um PMOS as its output stage, and "PMOS 0.3 um" or "NMOS 0.3 um"
narrows one feedback device, the other staying at 0.5 um. A narrower feedback device gained under 10 %, and a
third PMOS stack alone moved the weak case to yn's p-diffusion at A = 1, which the NMOS stack restores. With
three of each, yn is restored soon enough at 180 fF; a fourth NMOS stack gained 3 % more there for two more
devices, so the cell has three. Its extracted figures at every load are in doc/cells.md.

Candidates of beset_maj3_1 on the CDL at tt, against sg13g2_a21o_1's 13.01 fC and 216.4 fC:

| output stage | 1 fF (fC) | 300 fF (fC) | weakest case at 300 fF |
|---|---|---|---|
| kit inverter | 15.77 | 216.4 | Y, n-diffusion, A = B = C = 1 |
| kit inverter and a 0.3 um PMOS | 15.85 | 201.0 | yn, n-diffusion, A = B = 0, C = 1 |
| kit inverter and a 0.5 um PMOS | 15.90 | 124.1 | yn, n-diffusion, A = B = 0, C = 1 |
| NMOS 0.74 um and two 0.6 um PMOS (chosen) | 15.85 | 218.7 | Y, n-diffusion, A = B = C = 1 |

At A = B = 0, C = 1 only one series pair of PMOS holds yn high, so yn is the weak node as soon as the pull-up
grows by a quarter. A PMOS wider than 1.12 um does not fit the row, and 0.3 um is the narrowest that takes a
contact, so the pull-up was split into two 0.6 um devices that share their drain (1.2 um in all). On the CDL at ss
it reached 11.05 and 187.5 fC against the kit's 9.555 and 185.5 fC.

The built cells, from the `signoff run` of the build that adds them, and for beset_stbuf_1 of the build of its
three stacks:

| cell | corner | 1 fF (fC) | 300 fF (fC) | kit cell, 1 fF / 300 fF (fC) | ratios |
|---|---|---|---|---|---|
| beset_maj3_1 | tt | 15.26 | 219.4 | 12.77 / 216.8 | 1.196 / 1.012 |
| beset_maj3_1 | ss | 11.32 | 187.5 | 9.428 / 185.8 | 1.200 / 1.009 |
| beset_stbuf_1 | tt | 20.86 | 225.2 | 16.25 / 216.8 | 1.283 / 1.039 |
| beset_stbuf_1 | ss | 13.64 | 191.5 | 10.74 / 185.8 | 1.269 / 1.030 |

All eight goals at 1 fF and 300 fF passed, and so did beset_stbuf_1's four at 108 and 180 fF. beset_maj3_1
clears the heavy load by only 0.9 to 1.2 %, which is more than the goals' 0.5 % stop but not by much.

## The Schmitt buffer's hysteresis

The hysteresis bench ramps A from VSS to VDD and back in 1 ms each way and reads A where Y crosses VDD/2. The
hand estimate of the thresholds is a closed-form calculation with the square-law model of the six-transistor
Schmitt trigger, evaluated from the device widths. On the way up,
the inner stack device starts to conduct once A exceeds n1 by Vtn, where n1 is set by the lower stack device
against the feedback NMOS, which gives V+ = (VDD + r Vtn) / (1 + r) with r = sqrt(W_stack / W_feedback). On the
way down, V- = r_p (VDD - |Vtp|) / (1 + r_p) in the same way. Each stack has three copies, so
r = sqrt(2.22 / 0.5) = 2.11 and r_p = sqrt(3.36 / 0.5) = 2.59. The threshold voltages were read off a DC sweep
of one sg13_lv_nmos (0.74 um) and one sg13_lv_pmos (1.12 um) at |Vds| = VDD, by extrapolating the square root of
the drain current at its steepest point: 0.433 and 0.376 V at tt, 0.405 and 0.372 V at ss.

| cell | corner | rising (V) | falling (V) | hysteresis (mV) | hand estimate (V) |
|---|---|---|---|---|---|
| beset_stbuf_1 | tt | 0.6885 | 0.5494 | 139.2 | 0.680 / 0.595 (85 mV) |
| beset_stbuf_1 | ss | 0.6240 | 0.4936 | 130.4 | 0.622 / 0.511 (111 mV) |
| sg13g2_buf_1 | tt | 0.6074 | 0.6073 | 0.005 | |
| sg13g2_buf_1 | ss | 0.5478 | 0.5478 | 0.008 | |

The estimate is within 2 to 9 mV of the rising threshold and 17 to 46 mV of the falling one, so it gives 39 %
and 15 % less hysteresis than the bench at tt and ss. It ignores the body
effect of the feedback devices and the short channel, and it takes the lower stack device as saturated where it
sits near the edge of triode. On a trial netlist with single stacks and kit-width feedback (the plain
six-transistor circuit) the bench gave 341 mV at tt, so the sizing for critical charge cost about three fifths
of the hysteresis.
As a second simulation, a DC sweep along each branch came within 0.14 mV of the bench on that trial netlist (run
outside the tests), and tests/test_set_hysteresis.py holds a plain inverter's two thresholds to a DC sweep.

## Propagated width

The pulse bench puts a pulse of each sense on each input that the output follows with the other inputs held,
and bisects the pulse width at VDD/2 for the widest one that is fully filtered, at the light load. The input
ramp keeps its slope at every width, so a pulse narrower than a full ramp (31 ps) is a triangle that falls short
of the rail. beset_guard2_1 has no such input (with one input held, Y floats), so the bench refuses it and
signoff/pending lists that.

| cell | corner | old layout (ps) | new layout (ps) |
|---|---|---|---|
| beset_tgf_inv_1 | tt | 33.17 | 34.83 |
| beset_tgf_inv_1 | ss | 45.48 | 48.62 |
| sg13g2_inv_1 | tt | | 22.63 |
| sg13g2_inv_1 | ss | | 29.20 |

The Schmitt buffer against sg13g2_buf_1, each sense on its own (a positive pulse leaves 0 and comes back):

| cell | corner | least (ps) | positive (ps) | negative (ps) |
|---|---|---|---|---|
| beset_stbuf_1 | tt | 45.76 | 45.76 | 54.57 |
| beset_stbuf_1 | ss | 67.89 | 67.89 | 81.45 |
| sg13g2_buf_1 | tt | 37.46 | 37.46 | 40.53 |
| sg13g2_buf_1 | ss | 53.91 | 53.91 | 57.63 |

It filters pulses 8.3 ps wider than the kit buffer at tt and 14.0 ps wider at ss.

The new figures are from the `signoff run` above, and the old ones from `python3 -m set.pulse` on the old
layouts' netlists. A goal holds beset_tgf_inv_1's figure at tt at no less than the old 33.17 ps.

## Checks of the benches

tests/test_set_qcrit.py, tests/test_set_pulse.py and tests/test_set_hysteresis.py hold the benches' own tests. Two of them compare the figures
with something independent:

- Strike sanity. A node held only by a 100 fF capacitor must take C times the swing to VDD/2, within 20 %. The
  bench finds 63.3 fC against a hand calculation of 60.6 fC (101 fF times 0.6 V). A strike driving current into sg13g2_inv_1's
  high output is above the range after one run. Two steps of 0.45 and 0.9 fC on a 10 fF node swing 37 and 73 mV.
- Pulse sanity. Pulses of both senses through sg13g2_inv_1 at 300 fF, where its Liberty rise and fall delays
  differ by 167.1 ps, must come out wider or narrower by that difference, within less than it. The bench gives
  +173.5 and -169.9 ps.

## CPU time

`make test` prints the benches' CPU time after `signoff run` (`python3 -m set.budget`), against the 45 CPU
minutes that the architecture sets for the SET benches. In the `.ci/run` on a fresh clone of a693f16 they took
23.7 CPU minutes in 14 bench runs, with the strike at 15 ns at both loads. The voter and the Schmitt buffer with
their kit cells would have added about 44 minutes by their CDL runs, so each load got its own strike time and
window (at first 2 ns and 2 ns at the light load, 10 ns and 4 ns at the heavy one), and the light-load runs no
longer wait out the heavy load's settle. We ran the bench both ways outside signoff:

| cell | netlist | corner | strike at 15 ns, CPU (s) | per load, CPU (s) | cell figures | other cases |
|---|---|---|---|---|---|---|
| sg13g2_nand2_1 | kit | tt | 42.6 | 20.6 | same | net1 1.0 % lower |
| beset_guard2_1 | extracted | tt | 159.7 | 70.7 | same | four floating states 1.1 to 4.5 % higher |
| beset_guard2_1 | extracted | ss | 162.5 | 74.2 | same | four floating states 1.1 to 9.1 % higher, p1 1.1 % higher, n1 and p1 elsewhere 1.1 % lower |
| beset_tgf_inv_1 | extracted | ss | 79.9 | 42.8 | same | same |
| beset_gdmr_nand2_1 | extracted | ss | 395.6 | 172.2 | same | two split and inner cases 1.1 % lower |

The CPU times of this table are the process times that `time` gave for each run, with the machine shared. In the
local `signoff run` of the build that adds beset_maj3_1 and beset_stbuf_1, the benches of the five cells and
their four kit cells took 29.9 CPU minutes in 30 bench runs. The GDMR NAND2's split strike at tt moved from 40.74
to 40.30 fC, within the 2 % stop of a case that decides no goal.

With the middle loads of beset_gdmr_nand2_1 and beset_stbuf_1 and their kit cells, the `.ci/run` on a fresh clone
of fcb5582 (8 cores, an empty HOME) took 51.3 CPU minutes in the SET benches, and `make test` failed at its
set_budget stage. The windows were then cut to 1 ns at the light load and at 23.4 to 64.8 fF and to 2 ns at 108
fF, 180 fF and the heavy load, and the heavy load's strike moved from 10 to 8 ns (set/strike.toml). On the
netlists that signoff extracted in that run, `python3 -m set.qcrit` outside signoff, at the loads that signoff
benches, gave the same figure in 1294 of the 1296 cases at tt and ss: sg13g2_nand2_1 at 300 fF and ss went from
180.5 to 180.0 fC, one step of the 0.5 % bisection, and g of beset_gdmr_nand2_1 on its p-diffusion at A = B = 0,
300 fF and ss from 1000 to 989.9 fC, a case that decides no goal. The 18 runs took 37.9 CPU minutes against
the 50.7 of the critical-charge benches in that CI run, both with eight benches at a time. A heavy-load strike
at 6 ns moved sg13g2_nand2_1 at ss by 4.0 %, so the output there is still settling at 6 ns.

The `.ci/run` on a fresh clone of 2dd7573, with those times, still took 50.9 CPU minutes in the SET benches: the
CPU time of a bench under `signoff run`, beside the other checks, was up to a third above the same bench's in
the comparison above. The benches now run with `--least-only`. On the netlists that signoff extracted in that
run, `python3 -m set.qcrit --least-only` outside signoff, at the loads that signoff benches, gave every floating
and split figure unchanged, and each driven figure within 0.35 % of the full table's (a different bisection
path inside the same stops), in 28.2 CPU minutes against the 50.3 of the critical-charge benches in that run.

## Not built yet

The path study on the two blocks and a propagated width for the guard gate are listed in signoff/pending.
