# Cells

Figures from build/beset/CELL.json of a `make all` run on this machine on 2026-12-22 with the sources committed
along with these figures (the second commit after 68f95b0, which ranks placements by their span; doc/generator.md,
Placement). The benchmark ran beside that build, so its wall times are longer than a build alone takes.
The generator's output is the same on every run: tests/test_gds_writers.py::test_determinism compares the bytes of
two runs. The `signoff run` after that build passed drc, abutment, lvs, pex, lef, original, liberty, arcs, logic,
rebuilt and faults for both cells; routed is open (signoff/pending).

A site is 0.48 um wide and the row is 3.78 um high, as in sg13g2_stdcell. Hit points are the Metal2 via
positions on a pin's Metal1 that a router can reach on the 0.48 um x 0.42 um grid with no Metal2 of the cell
within reach of the landing; the generator counts them and maximises the weakest pin's count first, then the
total. An improvement that was left undecided at its limit is listed in the cell's report, so these counts are
those of the routing found, not proved maxima.

## Layout

| cell | devices | width (sites) | width (um) | Metal2 tracks used | hit points per pin |
|---|---|---|---|---|---|
| beset_guard2_1 | 4 | 4 | 1.92 | x = 0.96 um | A 4, B 3, Y 3 |
| beset_tgf_inv_1 | 4 | 6 | 2.88 | x = 0.96 um | A 4, Y 4 |
| sg13g2_inv_1 (kit) | 2 | 3 | 1.44 | none | not counted |
| sg13g2_nand2_1 (kit) | 4 | 4 | 1.92 | none | not counted |

The kit cells' widths are read from their LEF in the kit; their hit points were not counted, because the
generator counts hit points only on its own routing model and no separate counter exists yet (the pin-access
checker, listed as `pinaccess` in signoff/pending).

beset_guard2_1 is as wide as sg13g2_nand2_1, which has the same four devices. Its two stacks share their
middle diffusion (NMOS order MX0_MN1, MX0_MN0; PMOS order MX0_MP1, MX0_MP0). The first generator gave it A 1,
B 1 and Y 9 hit points. The second model puts the weakest pin first and finds 3, but Y has 3 where it had 9, and
the check for a total above 10 stayed undecided at its limit. That loss is listed in signoff/pending. Commit dab2340
gave A 3, B 3, Y 4 with the same weakest pin and total; the routing of one layout then depended on the names of
its variables, which held the placement's rank, and that is no longer so (doc/generator.md, Search and report).

beset_tgf_inv_1 is twice as wide as sg13g2_inv_1. The transmission gate's gates are tied to the opposite rails
(NMOS gate to VDD, PMOS gate to VSS); in the present layout model these ties leave through poly to contacts
right of the last diffusion, which costs the extra sites. The router found no routing at 5 sites (the
`routing/columns=2/placement=1/x0=255/feasible` check was unsat), and the chosen 6-site placement leaves its
first column empty. A narrower tie (a gate contact strapped on Metal1 to the rail inside the column) is not
modelled yet. The second model keeps the width and raises the hit points from A 1, Y 2 to A 4, Y 4.

## Solver effort

A first check at each layout runs under an rlimit of 100,000,000 resource units and each improvement of the
objective under 20,000,000, with random_seed 1 and one thread. In the run above:

| cell | checks | largest count of one check | sum over checks | improvements left undecided | routing wall time |
|---|---|---|---|---|---|
| beset_guard2_1 | 28 | 20,000,000 | 269,370,479 | 8 (2 at the chosen layout) | 130.0 s |
| beset_tgf_inv_1 | 35 | 20,000,000 | 224,767,723 | 4 (1 at the chosen layout) | 124.1 s |

Every first check was decided (sat or unsat). The largest first check measured in `make`'s builds is that of the
planted fault's beset_tgf_inv_1 at 6 sites, 21.6 million units (unsat), so the check limit has about 4.6 times
headroom over it.

## Timing, capacitance and leakage

Our figures are read from views/lib, which char/ wrote from the layouts above in the same run, the kit's from its own Liberty files (sg13g2_stdcell_typ_1p20V_25C and
sg13g2_stdcell_slow_1p08V_125C), both at an input slew of 96.6 ps and a load of 23.4 fF. This point is a grid
point of both libraries, so no figure is interpolated. Where a cell has two inputs, the delay and slew are the
slower input's, and for beset_guard2_1 they are those of the three-state enable arcs (the output leaving its
floating state as the late input arrives). Leakage is the cell's mean over its input states.

| corner | cell | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| tt | beset_tgf_inv_1 | 165.5 | 141.0 | 196.7 | 134.7 | A 3.59 | 66.8 |
| tt | sg13g2_inv_1 (kit) | 127.4 | 117.8 | 110.2 | 88.9 | A 2.87 | 63.0 |
| tt | beset_guard2_1 | 197.4 | 153.9 | 208.0 | 140.6 | A 2.75, B 2.68 | 28.2 |
| tt | sg13g2_nand2_1 (kit) | 133.5 | 165.6 | 115.4 | 146.4 | A 2.89, B 2.98 | 81.2 |
| ss | beset_tgf_inv_1 | 244.3 | 209.6 | 306.6 | 222.5 | A 3.47 | 427.9 |
| ss | sg13g2_inv_1 (kit) | 172.2 | 162.2 | 159.3 | 131.6 | A 2.70 | 306.5 |
| ss | beset_guard2_1 | 291.4 | 230.3 | 323.2 | 231.8 | A 2.65, B 2.60 | 132.3 |
| ss | sg13g2_nand2_1 (kit) | 180.7 | 246.0 | 167.5 | 232.1 | A 2.72, B 2.79 | 316.2 |

The input capacitances rose by 0.2 to 0.5 fF over the first generator's layouts (as this page gave them at commit 4fd1c38), because the inputs now carry
more Metal1 for their extra hit points. beset_tgf_inv_1 is about 20 to 40 % slower than sg13g2_inv_1 and its output edges are slower still, because the
transmission gate puts its resistance in series with the inverter's drive. That resistance is what filters
short transients. beset_guard2_1 rises more slowly than sg13g2_nand2_1, because its output is pulled up through two
PMOS in series where the NAND2 has one. It falls a little faster, where both have two NMOS in series. Its leakage is
lower, since each rail reaches the output only through two devices in series.
