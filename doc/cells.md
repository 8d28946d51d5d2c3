# Cells

Figures from build/beset/CELL.json of the `make all` of 2026-12-23 on this machine (`make -k -j8 all`, then
`make views`), with the sources committed along with these figures: the layouts of a column count ranked before
routing, the first routed layout searched in full and the others compared with it within a budget, and an inner
net's wire held to a window (doc/generator.md, Search and report and Routing). doc/generator.md describes the
generator. The generator's output is the same on every run: tests/test_gds_writers.py::test_determinism compares
the bytes of two runs. The `signoff run` of signoff/beset.toml after that build passed lock, drc, abutment, lvs,
pex, lef, original, liberty, arcs, logic, rebuilt and faults for both cells, and left routed open
(signoff/pending).

A site is 0.48 um wide and the row is 3.78 um high, as in sg13g2_stdcell. Hit points are the Metal2 via
positions on a pin's Metal1 that a router can reach on the 0.48 um x 0.42 um grid with no Metal2 of the cell
within reach of the landing. The generator counts them and maximises the weakest pin's count first, then the
total. An improvement that was left undecided at its limit would be listed in the cell's report and in
signoff/pending. In this build every improvement at both chosen layouts was decided, so these counts are the most
that the routing model allows at those layouts. Each cell left one other layout uncompared, because the
comparisons' budget ran out there (below).

## Layout

| cell | devices | width (sites) | width (um) | Metal2 tracks used | hit points per pin |
|---|---|---|---|---|---|
| beset_guard2_1 | 4 | 4 | 1.92 | x = 0.96 um | A 3, B 3, Y 5 |
| beset_tgf_inv_1 | 4 | 6 | 2.88 | none | A 4, Y 6 |
| sg13g2_inv_1 (kit) | 2 | 3 | 1.44 | none | not counted |
| sg13g2_nand2_1 (kit) | 4 | 4 | 1.92 | none | not counted |

The kit cells' widths are read from their LEF in the kit. Their hit points were not counted, because the
generator counts hit points only on its own routing model and no separate counter exists yet (the pin-access
checker, listed as `pinaccess` in signoff/pending).

beset_guard2_1 is as wide as sg13g2_nand2_1, which has the same four devices. Its two stacks share their
middle diffusion (NMOS order MX0_MN0, MX0_MN1, PMOS order MX0_MP0, MX0_MP1). The first generator gave it A 1,
B 1 and Y 9 hit points. The present model puts the weakest pin first, and this build gives A 3, B 3 and Y 5 at the
first placement, origin x0 = 260 nm (the report's `chosen_layout`, routing/columns=2/placement=1/x0=260). It is
also the first layout in rank order. At this layout a weakest pin of 4 and a total of 12 were both decided
unsat. The second placement at x0 = 260 nm and the first at 480 nm were shown unable to beat it, and the second
at 480 nm was not compared, because the comparisons' budget ran out there. In the previous build, which searched
every layout in full, that layout reached A 3 and a total of 10. Y has 5 where it had 9, and that loss is still listed in signoff/pending
(generator:guard2_hit_points). This page gave A 3, B 4, Y 3 at commit e9011ca, with the checks for a weakest pin
of 4 and a total of 11 left undecided.

beset_tgf_inv_1 is twice as wide as sg13g2_inv_1. The transmission gate's gates are tied to the opposite rails
(NMOS gate to VDD, PMOS gate to VSS). In the present layout model these ties leave through poly to contacts
right of the last diffusion, which costs the extra sites. The router found no routing at 5 sites (the
`routing/columns=2/placement=1/x0=260/feasible` check was unsat, and it was the only layout tried there). At
6 sites the first placement routed with A 4 and a total of 8, and the second placement, origin x0 = 260 nm,
beat it with a total of 10 and became the chosen layout. The fourth was shown unable to beat that, and the third
was not compared, because the budget ran out (in the previous build, which searched every layout, it reached a
total of 9). The chosen layout is the one the previous build chose, with the same hit points, but its routing
differs, because its search started from the routing that beat the first one. It leaves its middle column empty. A narrower tie (a gate contact strapped on
Metal1 to the rail inside the column) is not modelled yet. The present model keeps the width and raises the hit
points from A 1, Y 2 to A 4, Y 6.

## Solver effort

A first check at each layout runs under an rlimit of 250,000,000 resource units and each improvement of the
objective under 150,000,000, and the comparisons of later layouts share 40,000,000, with random_seed 1 and one
thread. The routing
checks run on z3's SAT core for finite domains (`QF_FD`) and the placement checks on the SMT core. A resource
unit of the SAT core is not one of the SMT core, so the routing counts below cannot be set against those this
page gave for earlier builds. The checks counted are every check in the cell's report, the placement checks
included. In the run above:

| cell | checks | largest count of one decided check | sum over checks | improvements left undecided | comparison left for the budget | routing wall time | peak memory |
|---|---|---|---|---|---|---|---|
| beset_guard2_1 | 15 | 24,302,567 | 79,447,792 | none | 1 (5,170,191 units when the budget ran out) | 16.8 s | 122 MB |
| beset_tgf_inv_1 | 30 | 9,016,933 | 57,124,563 | none | 1 (14,787,030 units) | 11.1 s | 166 MB |

The largest decided check of beset_guard2_1 is the comparison of its first placement at x0 = 480 nm (unsat), and
its largest first check 1.55 million units, at its chosen layout (sat). The largest decided check of
beset_tgf_inv_1 is the comparison of its second placement (sat), and its largest first check 5.02 million units,
at its first placement at 6 sites (sat). Against the previous build, which routed every layout in full,
beset_guard2_1 spent 45 % fewer units and beset_tgf_inv_1 2 % more (its comparison of the second placement
started from a routing that had to beat the first). They built in 16.9 s and 11.3 s, side by side with nothing
else running, where the previous build's `make all` took 25.7 s and 10.6 s. The check limit has about 10 times
headroom over the largest decided check, and the step limit about 6 times. A `make all` of the same sources with
both limits at 100,000,000 units, as before this page's commit, spent exactly the same units on every check.

## Timing, capacitance and leakage

Our figures are read from views/lib, which char/ wrote from the layouts above in the same run, the kit's from its own Liberty files (sg13g2_stdcell_typ_1p20V_25C and
sg13g2_stdcell_slow_1p08V_125C), both at an input slew of 96.6 ps and a load of 23.4 fF. This point is a grid
point of both libraries, so no figure is interpolated. Where a cell has two inputs, each delay and slew is the
larger of the two inputs' arcs, figure by figure, and for beset_guard2_1 these are the three-state enable arcs
(the output leaving its floating state as the late input arrives). Leakage is the cell's mean over its input states.

| corner | cell | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| tt | beset_tgf_inv_1 | 166.9 | 142.3 | 197.4 | 134.7 | A 3.56 | 66.8 |
| tt | sg13g2_inv_1 (kit) | 127.4 | 117.8 | 110.2 | 88.9 | A 2.87 | 63.0 |
| tt | beset_guard2_1 | 198.8 | 154.9 | 207.8 | 140.5 | A 2.60, B 2.91 | 28.2 |
| tt | sg13g2_nand2_1 (kit) | 133.5 | 165.6 | 115.4 | 146.4 | A 2.89, B 2.98 | 81.2 |
| ss | beset_tgf_inv_1 | 246.9 | 212.1 | 307.4 | 222.9 | A 3.44 | 428.0 |
| ss | sg13g2_inv_1 (kit) | 172.2 | 162.2 | 159.3 | 131.6 | A 2.70 | 306.5 |
| ss | beset_guard2_1 | 293.6 | 232.0 | 323.2 | 232.0 | A 2.49, B 2.83 | 132.3 |
| ss | sg13g2_nand2_1 (kit) | 180.7 | 246.0 | 167.5 | 232.1 | A 2.72, B 2.79 | 316.2 |

The input capacitances are 0.1 to 0.5 fF above those of the first generator's layouts (as this page gave them at
commit 4fd1c38), whose inputs carried far less Metal1. The Metal1 of the input pins in views/lef covers 0.34 um²
against 0.11 um² then on beset_guard2_1's A, 0.48 against 0.09 um² on its B and 0.58 against 0.15 um² on
beset_tgf_inv_1's A. Against this page at commit e9011ca, beset_guard2_1's A fell by 0.19 fF while its Metal1
shrank from 0.38 to 0.34 um², and its B fell by 0.05 fF while its Metal1 shrank from 0.55 to 0.48 um². Metal1
area alone does not explain steps of this size, and their cause has not been looked into. beset_tgf_inv_1's new
routing raised its A by 0.07 fF at both corners against the previous build, while the Metal1 of A grew from 0.54
to 0.58 um², and its delays moved by 0.3 ps at most.

beset_tgf_inv_1 is about 20 to 43 % slower than sg13g2_inv_1 and its output edges are slower still, because the
transmission gate puts its resistance in series with the inverter's drive. That resistance is what filters
short transients. beset_guard2_1 rises more slowly than sg13g2_nand2_1, because its output is pulled up through two
PMOS in series where the NAND2 has one. It falls a little faster, where both have two NMOS in series. Its leakage is
lower, since each rail reaches the output only through two devices in series.
