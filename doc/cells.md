# Cells

## The five central cells

The five central cells beside their kit cells, from the build of the commit that adds beset_maj3_1 and
beset_stbuf_1 (`make`, then `make views`, on 2026-12-23) and the `signoff run` after it, and for beset_stbuf_1 from
the build of its resizing for the middle loads (`make -k all`, then `make views`, on 2026-12-24) and the
`signoff run` after that. Timing and leakage are
read from views/lib and the kit's Liberty files at an input slew of 96.6 ps and a load of 23.4 fF. The delay is the larger of the rise and fall delays over every
input (for beset_guard2_1, its three-state enable arcs), and leakage is the cell's mean over its input states. The
critical charge is the least over nodes, polarities and the allowed states, at the light (1 fF) and heavy (300 fF)
load, and its ratio is ours over the kit cell's. The table was written by reading the two Liberty files and the
signoff report.

| cell | kit cell | sites, ours / kit | area ratio | delay tt, ours / kit (ps) | delay ss, ours / kit (ps) | leakage tt, ours / kit (pW) | critical charge tt at 1 fF / 300 fF, ours (kit's) (fC) | ratio tt, 1 fF / 300 fF | ratio ss, 1 fF / 300 fF |
|---|---|---|---|---|---|---|---|---|---|
| beset_tgf_inv_1 | sg13g2_inv_1 | 8 / 3 | 2.67 | 113.4 / 127.4 | 159.4 / 172.2 | 154.6 / 63.0 | 23.46 / 225.1 (15.51 / 216.7) | 1.513 / 1.039 | 1.580 / 1.033 |
| beset_guard2_1 | sg13g2_nand2_1 | 6 / 4 | 1.50 | 125.7 / 165.6 | 177.8 / 246.0 | 56.4 / 81.2 | 17.83 / 217.8 (13.30 / 210.0) | 1.341 / 1.037 | 1.385 / 1.034 |
| beset_gdmr_nand2_1 | sg13g2_nand2_1 | 13 / 4 | 3.25 | 219.8 / 165.6 | 338.9 / 246.0 | 215.7 / 81.2 | 14.12 / 217.0 (13.30 / 210.0) | 1.061 / 1.033 | 1.209 / 1.030 |
| beset_maj3_1 | sg13g2_a21o_1 | 10 / 7 | 1.43 | 191.0 / 196.9 | 287.1 / 292.8 | 163.4 / 158.3 | 15.26 / 219.4 (12.77 / 216.8) | 1.196 / 1.012 | 1.200 / 1.009 |
| beset_stbuf_1 | sg13g2_buf_1 | 13 / 4 | 3.25 | 164.0 / 149.2 | 240.6 / 217.9 | 233.2 / 110.3 | 20.86 / 225.2 (16.25 / 216.8) | 1.283 / 1.039 | 1.269 / 1.030 |

Every ratio of critical charge at these two loads is above the goals' 1.005. At the loads between,
beset_gdmr_nand2_1 is softer than sg13g2_nand2_1 and beset_stbuf_1 exceeds sg13g2_buf_1 (their sections below).
For context only, the talk "Gate-Level Techniques for
Mitigation of Single Event Transients (SETs) in Combinational Circuits" (section 4) gives, against the library's
x1 cell, an area of 1.99 and a delay of 105 ps against 73 ps for its transmission-gate inverter, 2.92 and 189
against 85 ps for the GDMR NAND2, and 2.3 and 165 against 103 ps for the Schmitt-trigger buffer. It has no row
for a guard gate alone or for a voter. Its figures come from Spectre runs with its own loads and slews, so they
do not compare directly with ours.

## beset_maj3_1

The voter is a mirror majority gate of ten devices at the kit's single-stage widths, whose output yn is
!(AB + BC + CA), and an output stage of one 0.74 um NMOS and two 0.6 um PMOS. The reason for the split pull-up is
in cells/beset_maj3_1.sp and doc/set_study.md. The rows read, left to right, the output stage (one of its PMOS
over an empty NMOS slot), an empty column, and the majority gate in the order C, B, A, A, B, so that both rows
share every diffusion but the break. It is 10 sites wide against sg13g2_a21o_1's 7, with 2 hit points on A and C,
4 on B and 3 on Y (`generator:maj3_hit_points` in signoff/pending).

The search found no placement at 7 columns, and at 8 columns (10 sites) one of 16 placements routed; the
comparisons' budget ran out with 54 layouts not compared (`objective:beset_maj3_1`). A run with 64 placements and
64 layouts a column count gave the same width and hit points in 416.6 s, so the library keeps the default
counts. The build's solve took 278.8 s and 470 MB, over the architecture's 60 s a cell
(`budget:maj3_stbuf_solve`).

## beset_stbuf_1

The Schmitt buffer is the six-transistor Schmitt trigger with its two series stacks in three parallel copies
(twelve devices at the kit's single-stage widths), two 0.5 um feedback devices, and the kit inverter with a
0.3 um PMOS beside it. The feedback devices tie the PMOS stack's inner node p1 to VSS and the NMOS stack's n1 to
VDD, so each has the other row's rail on a terminal. Their strips run across the far row to that rail, and the
generator places them at the two edges of the cell (doc/generator.md, Placement). The PMOS row reads MP2 at the
left edge, an empty column, the three stacks, the inverter, another empty column and MP3, and the NMOS row has
the stacks and the inverter under them and MN2 at the right edge. It is 13 sites wide against sg13g2_buf_1's 4,
with 4 hit points on A and 5 on Y.

The search found no placement at 10 columns, and at 11 columns (13 sites) two layouts routed, three were shown
unroutable and one was left undecided at the probe's limit, before the comparisons' budget ran out with 57 not
compared (`objective:beset_stbuf_1`). The solve took 327.1 s and 486 MB, run alone (`/usr/bin/time`), over the
architecture's 60 s a cell (`budget:maj3_stbuf_solve`).

It exceeds sg13g2_buf_1 at every load of the Liberty index at tt and ss. The figures are from
`python3 -m set.qcrit` with `--loads` naming all seven, run outside signoff with the corner headers of
signoff/beset.toml and the strike times of 55242ae, on the `signoff extract` netlists of this layout and of
sg13g2_buf_1; the `signoff run` after the build, which benches 1, 108, 180 and 300 fF, gave the same figures
there, and its eight goals passed.

| load (fF) | tt, ours / kit (fC) | ratio tt | ss, ours / kit (fC) | ratio ss | weakest case, ours (tt; ss where it differs) |
|---|---|---|---|---|---|
| 1 | 20.86 / 16.25 | 1.284 | 13.64 / 10.74 | 1.270 | Y, n-diffusion, A = 1 |
| 23.4 | 40.70 / 22.26 | 1.828 | 30.31 / 16.09 | 1.884 | Y, n-diffusion, A = 1 |
| 39 | 45.42 / 24.40 | 1.861 | 33.28 / 17.97 | 1.852 | yn, n-diffusion, A = 0 |
| 64.8 | 48.60 / 30.39 | 1.599 | 36.29 / 22.81 | 1.591 | yn, n-diffusion, A = 0 |
| 108 | 59.06 / 44.75 | 1.320 | 48.61 / 45.25 | 1.074 | yn, n-diffusion, A = 0 |
| 180 | 119.7 / 108.5 | 1.103 | 123.6 / 118.8 | 1.040 | yn, n-diffusion, A = 0; Y, p-diffusion, A = 0 |
| 300 | 225.2 / 216.8 | 1.039 | 191.5 / 185.8 | 1.031 | Y, n-diffusion, A = 1; Y, p-diffusion, A = 0 |

The third stack copies cost two sites, 48 more pW of leakage at tt (233.2 against 185.3 pW) and input
capacitance (A 19.6 fF at tt against 13.8 fF), and the delay at 96.6 ps and 23.4 fF fell from 172.2 to 164.0 ps
at tt and from 252.0 to 240.6 ps at ss. The width is 3.25 times sg13g2_buf_1's; the talk cited above gives an
area of 2.3 times for its Schmitt-trigger buffer.

## beset_gdmr_nand2_1

The GDMR NAND2 holds two NAND2 replicas (X0 and X1, outputs r1 and r2), the guard gate (X2, output g) and the
output inverter (X3), 14 devices, every one at the kit's single-stage widths (NMOS 0.74 um, PMOS 1.12 um). The
guard gate follows only while r1 and r2 agree, so a strike on one replica is masked, and the inverter restores
the polarity.

The cell is softer than sg13g2_nand2_1 at every load from 23.4 to 180 fF, at tt and ss, and exceeds it only at
1 fF and 300 fF (table below, and `beset:goals:qcrit_beset_gdmr_nand2_1_over_kit_load*` in signoff/pending).
Between those loads the weakest node is g, held by one series pair of the guard gate, and once it flips the
kit-sized inverter drives the load across, while the kit cell's weakest node is its output, whose charge grows
with the load. On the CDL, the guard gate with four parallel copies of each stack and the kit inverter exceeds
sg13g2_nand2_1 at all seven loads at tt and ss. That circuit needs 16 sites at least, more than the 12 of three
times the kit cell's width, and the generator found no routing for it within 8 columns above that bound
(doc/set_study.md, Sizing of the GDMR NAND2). A stronger output inverter made the cell weaker at the heavy load,
because it pulls the 300 fF across faster once a strike lifts g.

The generator keeps matching source and drain nodes of the two replicas at least 2.12 um apart in each row
(`[replica]` in tech/template.toml, where the reason is given). It rounds this up to 9 diffusion slots of
0.255 um. In the chosen layout the second replica mirrors the first, and the nearest matching pairs are
X0_n1/X1_n1 in the NMOS row and r1/r2 in the PMOS row, both 2.55 um apart. The rows read, left to right,
X1's NAND2, three empty columns, X0's NAND2, one empty column, the guard gate and the inverter.

Figures of the build of a693f16 (`make -k all`, then `make views`, on 2026-12-23) and of the `signoff run`
after it. Timing and leakage come from views/lib and the kit's Liberty files, at an input slew of 96.6 ps and a
load of 23.4 fF. The delay is the larger of the rise and fall delays over both inputs. The critical charge is
the least over nodes, polarities and the allowed states, at the light (1 fF) and heavy (300 fF) load.

| figure | corner | beset_gdmr_nand2_1 | sg13g2_nand2_1 | ratio |
|---|---|---|---|---|
| width (sites) | | 13 | 4 | 3.25 |
| area (um2) | | 23.59 | 7.26 | 3.25 |
| delay (ps) | tt | 219.8 | 165.6 | 1.33 |
| delay (ps) | ss | 338.9 | 246.0 | 1.38 |
| leakage (pW) | tt | 215.7 | 81.2 | 2.65 |
| leakage (pW) | ss | 1032.1 | 316.2 | 3.26 |
| input capacitance (fF) | tt | A 6.33, B 6.13 | A 2.89, B 2.98 | 2.1 to 2.2 |
| critical charge, 1 fF (fC) | tt | 14.12 | 13.30 | 1.061 |
| critical charge, 300 fF (fC) | tt | 217.0 | 210.0 | 1.033 |
| critical charge, 1 fF (fC) | ss | 10.43 | 8.625 | 1.209 |
| critical charge, 300 fF (fC) | ss | 186.0 | 180.5 | 1.030 |
| hit points | | A 7, B 6, Y 6 | not counted | |

For context only, the talk "Gate-Level Techniques for Mitigation of Single Event Transients (SETs) in
Combinational Circuits" (section 4) gives a GDMR NAND2 of 2.92 times the area of the NAND2 in IHP's 130 nm
library and a delay of 189 ps against 85 ps (2.22 times), from Spectre runs at nominal supply and temperature with
its own loads. Our area ratio is higher because the replicas stand apart. The talk does not give the slew and
load of its delays, so its ratio and ours do not compare directly.

The weakest node at the light load is g, struck on its n-diffusion at A = B = 1 (held high by the guard's series
PMOS). At the heavy load it is Y, struck on its n-diffusion with Y held high. Single strikes on r1, r2, X0_n1 and
X1_n1 never upset the cell within the bench's range of 1000 fC. The four goals at 1 fF and 300 fF in
signoff/beset.toml passed.

At every load of the Liberty index, from `python3 -m set.qcrit` with `--loads` naming all seven, run outside
signoff with the corner headers of signoff/beset.toml and the strike times of 55242ae, on the `signoff extract`
netlists of this layout (built from the sources of 6b1520f) and of sg13g2_nand2_1. CI benches 23.4 and 64.8 fF besides the two ends; the four
goals there fail and signoff/pending lists them.

| load (fF) | tt, ours / kit (fC) | ratio tt | ss, ours / kit (fC) | ratio ss | weakest case, ours |
|---|---|---|---|---|---|
| 1 | 14.12 / 13.30 | 1.062 | 10.43 / 8.625 | 1.209 | g, n-diffusion, A = B = 1 |
| 23.4 | 18.21 / 31.84 | 0.572 | 13.78 / 24.09 | 0.572 | g, n-diffusion, A = B = 1 |
| 39 | 19.80 / 43.09 | 0.460 | 15.11 / 33.59 | 0.450 | g, n-diffusion, A = B = 1 |
| 64.8 | 22.13 / 60.70 | 0.365 | 17.30 / 48.89 | 0.354 | g, n-diffusion, A = B = 1 |
| 108 | 30.13 / 89.12 | 0.338 | 27.86 / 73.55 | 0.379 | g, n-diffusion, A = B = 1 (tt); g, p-diffusion, A = 0, B = 1 (ss) |
| 180 | 62.92 / 135.1 | 0.466 | 99.19 / 113.9 | 0.871 | g, p-diffusion, A = 0, B = 1 |
| 300 | 217.0 / 210.0 | 1.033 | 186.0 / 180.5 | 1.030 | Y, n-diffusion, A = B = 0 |

sg13g2_nand2_1's weakest case is Y struck on its p-diffusion at A = B = 1 at every load and corner.

### Solves

The search tried 10 to 13 sites. At 10, 11 and 12 sites none of 16 placements routed (14 layouts shown
unroutable, 34 left undecided at the probe's 25,000,000 units, 192 not tried). At 13 sites the first layout
routed, and the comparisons' budget ran out before the other layouts were compared, so the hit points are not
shown to be the most (`objective:beset_gdmr_nand2_1` in signoff/pending). The table gives every check of the
build by column count and kind. The full list, with each check's count, is in build/beset/beset_gdmr_nand2_1.json.

| columns | sites | kind | checks | sat | unsat | unknown | resource units | time (s) |
|---|---|---|---|---|---|---|---|---|
| 8 | 10 | placement | 45 | 18 | 27 | 0 | 36,089,131 | 3.0 |
| 8 | 10 | screen | 16 | 8 | 8 | 0 | 122,585,182 | 28.8 |
| 8 | 10 | first check | 8 | 0 | 2 | 6 | 194,092,344 | 45.7 |
| 9 | 11 | placement | 36 | 23 | 13 | 0 | 82,493,348 | 7.1 |
| 9 | 11 | screen | 16 | 16 | 0 | 0 | 121,349,242 | 29.6 |
| 9 | 11 | first check | 16 | 0 | 3 | 13 | 392,462,940 | 101.3 |
| 10 | 12 | placement | 30 | 21 | 9 | 0 | 249,211,087 | 20.0 |
| 10 | 12 | screen | 16 | 16 | 0 | 0 | 127,529,891 | 30.7 |
| 10 | 12 | first check | 16 | 0 | 1 | 15 | 396,181,962 | 92.4 |
| 11 | 13 | placement | 42 | 25 | 17 | 0 | 1,125,904,452 | 88.0 |
| 11 | 13 | screen | 2 | 2 | 0 | 0 | 13,433,044 | 2.7 |
| 11 | 13 | first check | 2 | 1 | 0 | 1 | 46,004,763 | 11.6 |
| 11 | 13 | objective step | 11 | 8 | 1 | 2 | 445,370,580 | 121.7 |
| 11 | 13 | comparison | 7 | 0 | 0 | 7 | 1,000,000,000 | 285.5 |

The same circuit with and without the distance rule, each solved once with the library's options (the runs
without the rule and at 1.04 um used the generator of a693f16 before and after the rule was added, outside
the build):

| rule | sites | checks | unknown | sum of resource units | largest decided check | placement units | time (s) | peak memory (MB) |
|---|---|---|---|---|---|---|---|---|
| none | 10 | 64 | 6 | 1,675,497,446 | 135,956,946 | 47,632,011 | 474.5 | 502 |
| 1.04 um (5 slots) | 11 | 111 | 11 | 2,158,622,703 | 136,557,987 | 198,309,887 | 531.8 | 539 |
| 2.12 um (9 slots), the build | 13 | 263 | 44 | 4,352,707,966 | 65,528,562 | 1,493,698,018 | 906.7 | 575 |

Without the rule the second replica mirrors the first and abuts it, with their VSS sources shared, and r1 and
r2 lie 1.02 um apart in the PMOS row. The rule costs three sites and twice the units, most of it in the
placement checks (the distances are pairwise constraints between every slot of matching nets) and in the first
checks of the narrower widths, which the probe's limit leaves undecided. The solve takes 906.7 s against the
architecture's 60 s a cell (`budget:gdmr_nand2_solve` in signoff/pending). The same circuit written with its calls
in reverse order and each replica's inputs swapped also routed at 13 sites, with the nearest matching pairs 2.55
um apart and A 6, B 8, Y 9 (1071.8 s, outside the build).

### CPU time in CI

The `.ci/run` on a fresh clone of a693f16 (8 cores, an empty HOME) took 33 min 21 s and 54.4 CPU minutes in
all. `make test` prints each stage's CPU time, and the table sets it beside the stages of the architecture's
budget of 120 CPU minutes (section Build and CI). The solves are the generator logs' wall times, since each
solve runs on one core, and the characterisation and SET figures are those that `char` and `set.budget` printed.

| stage of `make test` | CPU (min) | architecture's stage | budget (min) |
|---|---|---|---|
| build: generator, solves, extraction, characterisation, views | 20.0 | install and build, solve, characterise | 3 + 15 + 15 |
| of it, the three solves | 15.7 (beset_gdmr_nand2_1 13.4) | solve every cell | 15 |
| of it, characterisation | 2.3 | characterise two corners | 15 |
| unit tests | 1.7 | none of its own | |
| objective rows | 0.0 | none of its own | |
| signoff run | 32.7 | checks, SET benches and faults | 15 + 45 + 10 |
| of it, the SET benches | 23.7 (beset_gdmr_nand2_1 14.4) | SET benches, two corners | 45 |
| of it, the checks and the faults | 9.0 | checks without benches, and faults | 15 + 10 |

The faults took 486 s of wall time on their own, most of it in the fault's rebuild of beset_gdmr_nand2_1, and
the log does not split the last row further. The solve stage is 0.7 CPU minutes over its 15, all of it the GDMR
NAND2's 803 s (`budget:gdmr_nand2_solve` in signoff/pending). No run was made under `taskset -c 0,1`
(`budget:taskset_2core`).

## Resized for critical charge

Both cells were resized on the critical-charge bench (doc/set_study.md). beset_tgf_inv_1 is now two inverters
and three held-on transmission gates in parallel, and beset_guard2_1 has every device doubled. The new figures
are from the build committed with them (`make -k all`, then `make views`), the old ones from the build of
f0f7825 that the rest of this page describes. The new solve times are medians of three runs of the generator
pinned to one core (farm-bench), with the library's options, and the old ones that build's report times (below). The delays are read from views/lib at an input slew of
96.6 ps and a load of 23.4 fF, the larger of the inputs' arcs where a cell has two.

| cell | build | devices | width (sites) | hit points per pin | solve (s) |
|---|---|---|---|---|---|
| beset_tgf_inv_1 | resized | 10 | 8 | A 5, Y 5 | 13.9 |
| beset_tgf_inv_1 | f0f7825 | 4 | 5 | A 4, Y 3 | 4.6 |
| beset_guard2_1 | resized | 8 | 6 | A 3, B 3, Y 3 | 105.7 |
| beset_guard2_1 | f0f7825 | 4 | 4 | A 4, B 3, Y 6 | 38.1 |

| corner | cell | build | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| tt | beset_tgf_inv_1 | resized | 113.4 | 100.9 | 102.9 | 71.4 | A 7.30 | 154.6 |
| tt | beset_tgf_inv_1 | f0f7825 | 164.6 | 140.2 | 195.8 | 134.0 | A 3.55 | 66.8 |
| tt | beset_guard2_1 | resized | 125.7 | 103.0 | 109.3 | 74.7 | A 5.05, B 4.95 | 56.4 |
| tt | beset_guard2_1 | f0f7825 | 196.3 | 153.0 | 206.0 | 139.2 | A 2.94, B 2.79 | 28.2 |
| ss | beset_tgf_inv_1 | resized | 159.4 | 141.8 | 155.8 | 112.3 | A 7.06 | 982.3 |
| ss | beset_tgf_inv_1 | f0f7825 | 242.8 | 208.3 | 305.1 | 221.2 | A 3.43 | 427.9 |
| ss | beset_guard2_1 | resized | 177.8 | 145.3 | 168.7 | 120.7 | A 4.83, B 4.78 | 264.5 |
| ss | beset_guard2_1 | f0f7825 | 289.5 | 228.9 | 320.3 | 229.5 | A 2.84, B 2.70 | 132.3 |

The wider cells drive the 23.4 fF load faster, so the delays fell by 28 to 39 %, while the input capacitance
rose by 70 to 106 % and the leakage doubled or more. beset_tgf_inv_1 is now 2.7 times as wide as sg13g2_inv_1 and beset_guard2_1
1.5 times as wide as sg13g2_nand2_1, both within the three times that the cells are allowed. beset_guard2_1's
solve is over the 60 s a cell, and signoff/pending lists it (budget:guard2_solve). Its width is the lower bound,
and the time goes into showing that none of its other layouts beats the first one's hit points. The doubled
guard gate also routes at 6 sites in the generator's benchmark as bench_guard_x2, in both reordered copies
(benchmark of f0f7825), and beset_tgf_inv_1 routes at 8 sites with A 5 and Y 5 when its lines are reversed or
written as plain devices.

## The build of f0f7825

Figures from build/beset/CELL.json of the build of 2026-12-23 on this machine (`make -k all`, then
`make views`), with the sources of commit f0f7825 and the views committed along with this page. The build ran
under `taskset -c 6,7` beside a benchmark run, so its seconds are longer than the cells take alone. Where the
page compares, the previous build is the one whose views are committed at cd9f81b. doc/generator.md describes
the generator. The generator's output is the same on every run, and tests/test_gds_writers.py::test_determinism
compares the bytes of two runs. The `signoff run` of signoff/beset.toml after that build passed lock, drc,
abutment, lvs, pex, lef, original, liberty, arcs, logic, rebuilt and faults for both cells, and left routed open
(SIGNOFF OPEN, 12 passed, with routed listed in signoff/pending).

The search of f0f7825 ranks the placements of a column count by their gate islands before their span, and the
layouts by their diffusion slots near a Metal2 track. It tries each placement at five origins spread over the
range that the width allows (doc/generator.md, Search and report). The library cells are built with the
comparisons and the objective steps run to the end (`LIBRARY_SEARCH` in the Makefile,
`--compare-rlimit 1000000000 --objective-rlimit 0`), so neither report holds an undecided check (status
unknown).

A site is 0.48 um wide and the row is 3.78 um high, as in sg13g2_stdcell. Hit points are the Metal2 via
positions on a pin's Metal1 that a router can reach on the 0.48 um x 0.42 um grid with no Metal2 of the cell
within reach of the landing. The generator counts them and maximises the weakest pin's count first, then the
total, and then keeps the Metal2 segments fewest. In this build every layout tried at each cell's width was
either routed in full or shown unable to beat the routing in hand, and every objective step at the chosen
layouts was decided. These counts are therefore the most that the routing model allows over the layouts tried.
The open end of each cell is the origins not tried at its width (5 of 77 for each of beset_guard2_1's two
placements at 4 sites, 5 of 35 for beset_tgf_inv_1's one placement at 5 sites), which the cell's
`objective:CELL` row in signoff/pending names.

## Layout

| cell | build | devices | width (sites) | width (um) | Metal2 tracks used | hit points per pin |
|---|---|---|---|---|---|---|
| beset_guard2_1 | f0f7825 | 4 | 4 | 1.92 | none | A 4, B 3, Y 6 |
| beset_guard2_1 | cd9f81b | 4 | 4 | 1.92 | x = 0.96 um | A 3, B 3, Y 5 |
| beset_tgf_inv_1 | f0f7825 | 4 | 5 | 2.40 | x = 0.96 um | A 4, Y 3 |
| beset_tgf_inv_1 | cd9f81b | 4 | 6 | 2.88 | none | A 4, Y 6 |
| sg13g2_inv_1 (kit) | | 2 | 3 | 1.44 | none | not counted |
| sg13g2_nand2_1 (kit) | | 4 | 4 | 1.92 | none | not counted |

The kit cells' widths are read from their LEF in the kit. Their hit points were not counted, because the
generator counts hit points only on its own routing model and no separate counter exists yet (the pin-access
checker, listed as `pinaccess` in signoff/pending).

beset_guard2_1 is as wide as sg13g2_nand2_1, which has the same four devices. Its two stacks share their
middle diffusion (NMOS order MX0_MN0, MX0_MN1, PMOS order MX0_MP0, MX0_MP1). The first generator gave it A 1,
B 1 and Y 9 hit points. The search tried both placements at the origins 480, 450, 355, 260 and 640 nm, in that
order. The first placement at 480 nm routed first, with a weakest pin of 3, a total of 10 and one Metal2
segment, and a weakest pin of 4, a total of 11 and a routing without Metal2 were each decided unsat there. The
second placement at 480 nm and both at 450 nm were shown unable to beat it. The first placement at x0 = 355 nm
did beat it, and its objective search reached A 4, B 3 and Y 6 (total 13) with no Metal2, where a weakest pin
of 4 and a total of 14 were decided unsat. That is the chosen layout (routing/columns=2/placement=1/x0=355), and
the five layouts after it were shown unable to beat it. Among them is the layout that cd9f81b chose (the first
placement at x0 = 260 nm), where that build had A 3, B 3 and Y 5 (total 11) with a Metal2 segment on the track
at x = 0.96 um.

A probe over all 77 origins of beset_guard2_1 (a build of this change before its crossing constraints, not
kept, with a comparisons' budget of 2,000,000,000 units) ran 294 s, compared 93 of the 154 layouts before the
budget ran out, and found a weakest pin of 3 and a total of 14 at x0 = 375 nm. So the chosen layout is one hit
point short of the best found so far. Y has 6 where the first generator gave 9, and that loss is still listed
in signoff/pending (generator:guard2_hit_points).

beset_tgf_inv_1 is two sites wider than sg13g2_inv_1. The transmission gate's gates are tied to the opposite
rails (NMOS gate to VDD, PMOS gate to VSS). In the present layout model these ties leave through poly to
contacts right of the last diffusion, which costs the fifth site. At 5 sites (2.40 um) the cell routes only at
origins from 340 to 430 nm of the 260 to 430 nm that the width allows. The search of cd9f81b tried 260 nm alone
there, found no routing and went on to 6 sites (2.88 um). The search of f0f7825 tried its one placement
(NMOS order MX0_MN0, MX1_MN0, PMOS order MX0_MP0, MX1_MP0) at 430, 385, 260, 345 and 300 nm, in that order. It
routed at 430 nm with A 4, Y 3 and one Metal2 segment on the track at x = 0.96 um, where a weakest pin of 4, a
total of 8 and a routing without Metal2 were each decided unsat. This is the chosen layout
(routing/columns=2/placement=1/x0=430), and the four other origins were shown unable to beat it. The narrower
width costs output hit points, because the search chooses the narrowest width that routes and only then the
better objective. Y has 3 where the 6-site layout of cd9f81b had 6, and A keeps its 4. A narrower tie (a gate
contact strapped on Metal1 to the rail inside the column) is not modelled yet.

## Solver effort

Every check runs with random_seed 1 and one thread under a count of resource units. In this build the screen
and the first check of a layout ran under 25,000,000 units each (`--screen-rlimit`, `--probe-rlimit`), every
comparison and objective step under the step limit of 150,000,000, and the placement's checks under 250,000,000
or the step limit. The comparisons of a cell shared 1,000,000,000 units, and the objective had no budget of its
own. The routing checks run on z3's SAT core for finite domains (`QF_FD`) and the placement checks on the SMT
core. A resource unit of the SAT core is not one of the SMT core, but the placement checks make up less than
50,000 units of either cell's sum. The checks counted are every check in the cell's report.

| cell | build | checks | largest count of one decided check | sum over checks | comparisons decided | comparisons not made | time (s) | peak memory (MB) |
|---|---|---|---|---|---|---|---|---|
| beset_guard2_1 | f0f7825 | 31 | 31,765,174 | 274,125,875 | 9 | none | 38.1 | 119 |
| beset_guard2_1 | cd9f81b | 15 | 24,302,567 | 79,447,792 | 2 | 1 (5,170,191 units when the budget ran out) | 16.9 | 122 |
| beset_tgf_inv_1 | f0f7825 | 18 | 5,638,438 | 31,067,663 | 4 | none | 4.6 | 95 |
| beset_tgf_inv_1 | cd9f81b | 30 | 9,016,933 | 57,124,563 | 2 | 1 (14,787,030 units) | 11.3 | 166 |

The times are the reports' `stage_seconds` (total) and the memory their `peak_memory_kb`. The build of
cd9f81b ran the two cells side by side with nothing else on the machine, and that of f0f7825 ran them on two
cores beside the benchmark (above), so the times of the two builds cannot be set against each other.

The largest decided check of beset_guard2_1 is the comparison of its first placement at x0 = 450 nm (unsat),
and its largest first check 1.63 million units, at its first placement at 480 nm (sat). Its nine comparisons
took 195 million units, and with the objective steps of the layout that won they spent 228 million of the
budget's 1,000 million. In cd9f81b the budget of 40,000,000 cut the comparisons short, and the cell spent 79
million units in all. The largest decided check of beset_tgf_inv_1 is the comparison at x0 = 385 nm
(unsat), and its largest first check 1.60 million units, at 430 nm (sat). Its four comparisons took 20 million
units. It spent 46 % fewer units than in cd9f81b, where its search went on to 6 sites. The step limit has
about 4.7 times headroom over the largest decided check of either cell, and the probe's cap about 15 times over
the largest first check.

## Timing, capacitance and leakage

Our figures are read from views/lib, which char/ wrote from the layouts above in the same run, the kit's from its
own Liberty files (sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C), both at an input slew of
96.6 ps and a load of 23.4 fF. This point is a grid point of both libraries, so no figure is interpolated. Where
a cell has two inputs, each delay and slew is the larger of the two inputs' arcs, figure by figure, and for
beset_guard2_1 these are the three-state enable arcs (the output leaving its floating state as the late input
arrives). Leakage is the cell's mean over its input states. The rows of cd9f81b are read from that commit's
views/lib.

| corner | cell | build | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| tt | beset_tgf_inv_1 | f0f7825 | 164.6 | 140.2 | 195.8 | 134.0 | A 3.55 | 66.8 |
| tt | beset_tgf_inv_1 | cd9f81b | 166.9 | 142.3 | 197.4 | 134.7 | A 3.56 | 66.8 |
| tt | sg13g2_inv_1 (kit) | | 127.4 | 117.8 | 110.2 | 88.9 | A 2.87 | 63.0 |
| tt | beset_guard2_1 | f0f7825 | 196.3 | 153.0 | 206.0 | 139.2 | A 2.94, B 2.79 | 28.2 |
| tt | beset_guard2_1 | cd9f81b | 198.8 | 154.9 | 207.8 | 140.5 | A 2.60, B 2.91 | 28.2 |
| tt | sg13g2_nand2_1 (kit) | | 133.5 | 165.6 | 115.4 | 146.4 | A 2.89, B 2.98 | 81.2 |
| ss | beset_tgf_inv_1 | f0f7825 | 242.8 | 208.3 | 305.1 | 221.2 | A 3.43 | 427.9 |
| ss | beset_tgf_inv_1 | cd9f81b | 246.9 | 212.1 | 307.4 | 222.9 | A 3.44 | 428.0 |
| ss | sg13g2_inv_1 (kit) | | 172.2 | 162.2 | 159.3 | 131.6 | A 2.70 | 306.5 |
| ss | beset_guard2_1 | f0f7825 | 289.5 | 228.9 | 320.3 | 229.5 | A 2.84, B 2.70 | 132.3 |
| ss | beset_guard2_1 | cd9f81b | 293.6 | 232.0 | 323.2 | 232.0 | A 2.49, B 2.83 | 132.3 |
| ss | sg13g2_nand2_1 (kit) | | 180.7 | 246.0 | 167.5 | 232.1 | A 2.72, B 2.79 | 316.2 |

Against cd9f81b, beset_guard2_1's A rose by 0.34 fF and its B fell by 0.12 fF at both corners, and the Metal1
of its input pins in views/lef moved the same way. A covers 0.60 um² where it covered 0.34 um², and B 0.38 um²
where it covered 0.48 um². beset_tgf_inv_1's A fell by 0.01 fF while its Metal1 shrank from 0.58 to 0.53 um².
The delays of both cells fell by 1.9 to 2.6 ps at tt and by 3.1 to 4.1 ps at ss, and the leakage is unchanged
but for 0.1 pW at ss on beset_tgf_inv_1. beset_guard2_1's Y no longer carries Metal2, its Metal1 covers 0.60 um²
where it covered 0.71 um², and its capacitance in views/lib is 2.95 fF where it was 3.18 fF at tt. Which part
of the new routing moved the delays has not been looked into.

beset_tgf_inv_1 is about 19 to 41 % slower than sg13g2_inv_1 and its output edges are slower still, because the
transmission gate puts its resistance in series with the inverter's drive. That resistance is what filters
short transients. beset_guard2_1 rises more slowly than sg13g2_nand2_1, because its output is pulled up through
two PMOS in series where the NAND2 has one. It falls a little faster, where both have two NMOS in series. Its
leakage is lower, since each rail reaches the output only through two devices in series.
