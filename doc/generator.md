# The generator

`beset` reads one cell's circuit description (cells/CELL.sp), the kit's rule values and tech/template.toml, and
writes build/gds, build/lef, build/cdl and build/beset/CELL.json. It solves two z3 models in turn, a placement and
then a routing on it. Every check has random_seed 1, one thread and an rlimit by count, so the same inputs give the
same GDS.

## Placement

Each transistor gets a gate column and a flip in its row (NMOS below, PMOS above). Neighbours share a diffusion
where their facing terminals are on one net and their widths are equal; otherwise a diffusion break costs a
column. An NMOS and a PMOS on one gate net may share a column. A transmission gate held on (PMOS gate on VSS,
NMOS gate on a rail, VDD in our cells) takes the last column, which is cut between the rows. Its two poly arms
leave through the channel, one above the other, to contacts right of the last diffusion, where Metal1 straps
take each to the opposite rail. These contacts are fixed shapes, not options.

The column count starts from a lower bound computed outside z3 from Euler trails of the NMOS and PMOS diffusion
graphs, and goes up by one until some placement routes, at most four columns above the bound. At each column
count the placer gives up to four placements, and each is routed at up to three origins (x of the leftmost
diffusion slot): the leftmost, and the first positions that put a slot on a Metal2 track.

The placements come ranked by their span, least first. A net's span is the distance, in half columns, between its
leftmost and rightmost terminal (a gate at its column's centre, a source or drain at its diffusion slot). VDD and
VSS count nothing, since the rails carry them, and the placement's span is the sum over its nets. The placement
model holds each net's span as two integers that bound its terminals.

The placer asks for any placement first, under the check limit, as before; an undecided answer there stops the
cell, and an unsat one means that no placement is left. It then bisects the span between one above the greatest
bound shown unsat and the least sum found so far, with a bound check under the step limit at each step. Each
later call first asks for a placement within the current bound and, when none is shown, starts over in the same
way above it. A found placement is ruled out once given, and the column loop takes up to four. The checks are
recorded as `placement/columns=C/solution=K` (no bound) and `placement/columns=C/solution=K/span<=B`. A bound
check left undecided ends that bisection with the least span found so far, so the order is least first only where
every bound check was decided, and only the unbounded check can say that the placements are all given (a unit
test starves every bound check and gets the same placements). For the
inverter chain of tests/unit/test_place.cpp at 5 columns the 24 placements cost 47 checks in all (30 sat,
17 unsat), none above 850,000 units.

A placement whose mirror image is also a placement of the model has the same span, and the two are both given,
usually close together, because they sit differently against the Metal2 tracks. So two of the four placements are
often one order and its mirror. For beset_guard2_1 at 2 columns the two are all there is. A cell with a tie
column has no mirror, since the tie takes the last column.

The span ranks what the routing needs only in part. It is the sum over the column gaps of the nets crossing each
gap, so it favours the least average crossing, not the least peak, and it does not count the gate contacts in the
channel (Known limits). It also pulls a net's drains and the gates it drives together, which for a GDMR cell means
the two replicas' output drains next to the guard gate's columns; the rule on their distance
(`set:replica_drain_distance`) must be in the placement model before GDMR cells are placed this way. Before the
ranking, placements came in the solver's order: in a probe with commit 68f95b0's placer, the first placement of
four inverters in a chain at 5 columns had a span of 17 (one net crossed 9 of the 10 half columns), where the
least is 9. tests/unit/test_place.cpp holds the span of a least placement to a hand calculation and checks the
order.

Rule to add with the GDMR cells (not built yet, listed as `set:replica_drain_distance` in signoff/pending): the
second replica repeats or mirrors the first, and matching output drains of the two replicas must lie at least a
minimum distance apart, so that one particle cannot reach both. The distance is chosen with the split-strike case
of the critical-charge bench (doc/set_study.md).

## Layout options

The placement fixes the diffusions, the gate stems and the rails. Contacts and their Metal1 are options that the
routing model chooses among, because where they sit decides which Metal1 tracks stay free.

Diffusion contacts. A contacted slot (a port, a supply, a gate net, or a net reached from more than one slot) gets
one option for every run of its contacts that touches an end of the diffusion, and one for all of them. Each run
has its own Metal1 strip with the contact endcap. For the kit's widths that gives three options on an NMOS slot
(two contacts) and five on a PMOS slot (three contacts); a supply slot keeps only the runs on its rail's side, and
its strip runs into the rail. An NMOS strip of the lower contact alone ends at y = 0.92 um, 0.235 um below a
Metal1 piece on the track at y = 1.26 um, so that track is free above it. Exactly one option of each slot is
drawn.

Gate contacts. Every gate column gets contacts in the channel between the rows at three heights: the lowest and
the highest that keep the contact and its poly pad their rule distances (Cnt_e, Gat_d) from the highest NMOS and
the lowest PMOS diffusion of the cell, and the Metal1 track between them (y = 1.55, 1.68 and 1.855 um for the
kit's row positions and widths). A cell whose widest devices leave no such height stops with a message. On the
track there is a wide Metal1 pad (0.29 x 0.32 um, which holds a Via1 landing and meets the minimum area alone)
centred on the gate or on a neighbouring slot; a wide pad off the tracks would hold no via. At every height there
is a narrow one (the contact with its Metal1 enclosure across and
its endcap along y, 0.16 x 0.26 um) on the gate or shifted 0.115 um to either side, the most that keeps its poly
pad the poly spacing from the next gate. The contact and its poly pad move with the Metal1 pad, and the poly
runs from the stem to it. A shifted narrow pad leaves the diffusion slot on its far side free for Metal1. An option whose poly comes too close
to another column's fixed poly is dropped, and two columns' options whose poly comes too close exclude each
other. Exactly one contact is drawn per column.

## Routing

The routing model is built from candidate elements, each with a Boolean per net that it may carry:

| element | where |
|---|---|
| fixed Metal1 | the rails and the tie straps |
| contact options | as above, each on its own net |
| Metal1 pieces | on the Metal1 tracks between neighbouring vertical lines, and on the vertical lines between neighbouring tracks; the vertical lines are the diffusion slots and the gates |
| Via1 landings | at each crossing of a Metal1 track and a Metal2 track: the landing alone (0.29 um) and three landings long enough to meet the minimum area alone (0.43 um) |
| Metal2 | on the 0.48 um tracks from one Metal1 track to another, with line ends on the fine grid carrying the minimum-area extension |
| Via1 | at each crossing, on a landing and a Metal2 segment of its net |

A wire is a run of overlapping pieces. The rules between elements are pairwise. Two Metal1 shapes that overlap
join only where one contains the other's extent in x or y (a clean union), and then carry one net; shapes that
touch at an edge or corner, or lie closer than the spacing rule (the wide-metal spacing where it applies), are not
both drawn, whatever their nets. Gate poly of two columns keeps the poly spacing, and Metal2 segments on one
track keep the Metal2 spacing end to end. Elements that would meet a rail or a strap of another net are removed
before the model is built.

Connectivity has three parts. A used element that is not its net's root touches another of its net, a piece of
wire (not a landing) touches at least two, so that no wire ends in a stub, and every used element reaches the
net's root through a unary reach encoding. Its bound is the number of vertical lines plus the number of tracks
plus four, and at least 16, so a wire across the whole cell fits; a net that needs a longer path is not found,
which makes the model's unroutable answers answers about the model, not about every layout. The root is the first contact group of the net, or its
first gate column when it has no diffusion contact. A check whose answer still splits a net into pieces adds a cut
and is asked again; with the reach encoding in place no cut has been needed.

Minimum area is kept per Metal1 island. Every net holds at least one element that meets the area alone (a strip
with enough contacts, a wide gate pad, a vertical piece, a long landing), and a landing too short to meet it must
touch such an element of its net directly. A Metal1 island that reaches the rest of its net through Metal2 holds
a landing, which meets the area or touches an element that does, so the island meets it; a net with one island
holds its element.

A hit point is a crossing of a Metal2 track and a Metal1 track where a landing of the pin's net is drawn (a wide
gate pad counts where it contains the whole landing at the crossing) and no Metal2 of the cell lies within one
Via1 landing on that track. The objective is
lexicographic: the hit points of the weakest pin, then the total, then fewer Metal2 segments. It is sought by
plain checks with tightening bounds. The first check at a layout (is there a routing with at least one hit point
on every pin) must be decided within the check limit, and an undecided one stops the cell, as does an undecided
placement check. Each improvement after it has its own limit; an
improvement left undecided there ends that part of the search with the best routing found, and the report lists
it under `undecided_steps`, so the figures are those of a routing found, not a proved optimum. This departs from
the architecture's rule that a spent limit is a failure, on purpose: the routing found is complete and legal, and
only the claim of optimality is dropped.

## Search and report

Among the layouts that route at the first column count where any does, the narrowest width wins, then the
better objective. build/beset/CELL.json holds the chosen width, the hit points of each pin, the Metal2 tracks
used, every check with its status and resource count, and the search: the lower bound in columns and in sites,
the limits, and for each width tried the placements and origins tried, whether the placer ran out of placements
there, whether every origin on the grid was tried, and how many layouts routed, were proved unroutable, or were
left undecided. A width is proved unroutable only where every placement at every origin was proved so; the
generator tries four placements and three origins, so in practice a narrower width is reported as not fully
tried. The report is written however the search ends: routed (exit 0), no route within four columns above the
bound, naming the widest width tried (exit 1), undecided (exit 3), or the search's own resource budget spent
(`--search-rlimit`, off by default; exit 1). The search budget is compared after each layout with the units of
every check so far, placement checks included, so a routing in hand is kept and a search without one stops there.
GDS, LEF and CDL are written only for a routed cell.

Each layout is solved in a z3 context of its own, and the names of the routing model's variables do not carry
the stage name; they are built from element and net indices only. Until this change they did. The stage name
holds the placement's rank, so ranking changed every name, and z3's search, and with it the model that a sat
check returns, follows the names. beset_guard2_1 has the same two placements either way, and gave A 3, B 3, Y 4
with them in the solver's order but A 2, B 2, Y 5 once they were ranked, because its improvement checks ended
differently at the step limit. tests/unit/test_layout.cpp routes one NAND2 layout under two stage names and compares the shapes; with
the names of commit 68f95b0 it fails.

The cell's edges: Metal2 tracks run at x = 0.48 k strictly inside the cell (the tracks on the two edges are the
router's), Metal1 and poly keep half their spacing from the edge, and the leftmost diffusion slot is at least the
larger of half the Activ spacing plus the Activ extension and half the poly spacing plus the poly pad from it.

| limit | default | option |
|---|---|---|
| one check | 100,000,000 (the largest first check in `make`'s builds took 21.6 million) | `--rlimit` |
| one improvement of the objective | 20,000,000 (never above the check limit) | `--step-rlimit` |
| one cell's whole search | none | `--search-rlimit` |

The limits and `--seed` take whole numbers written in digits; `2e9` or `20M` is refused, not read as 2 or 20.

## Known limits

Metal1 is the only layer that runs across the cell, and every gate contact sits in the channel, so a stretch of
the cell offers few horizontal tracks to nets that pass it: y = 1.26 um over NMOS diffusion contacted at its lower
end, y = 2.10 and 2.52 um over PMOS diffusion contacted at its upper end, y = 2.94 um over PMOS diffusion contacted
at its lower end, and y = 1.68 um, which every gate contact of another net interrupts. This follows from the rule values above; it
was not measured. Our XOR2 needs several nets across the middle of the cell and found no routing (below).

With beset_guard2_1 the objective's order costs the output hit points: a routing with at least 2 hit points on A
and B and 9 on Y is unsat at both of its placements and both origins tried at 4 sites (a probe that added those
floors to the first check of commit dab2340's model), so the weakest pin's 3 hit points come with 3 or 4 on Y.

Why our XOR2 finds no routing was probed with a modified build of this generator (not kept): its routing checks
ran on z3's SAT solver for finite domains (`QF_FD`) instead of `smt`, on the ranked placements, and it could drop
named rules from the first check. Results:

- A transmission-gate XOR2 (inverters for A, for its inverse and for B, and two transmission gates switched by B
  and its inverse; ten devices) is unsat at every layout tried: four placements at both origins at 8 sites
  (6 columns, the least) and at 9 sites, four placements at the one origin tried at 10 sites, and the first
  placement at 11 sites.
- bench_xor2 is unsat at four placements at both origins at 9 sites, three at 10 sites and two each at 11 and 12
  sites (one origin each at 10 to 12 sites).
- At the transmission-gate XOR2's first placement at 8 sites, origin x0 = 480 nm, the first check turns sat when
  no gate column has to have a contact. Freed for any one column, or for any two of its four inner columns, it
  stays unsat.
- bench_xor2 at 9 sites, with one column of each pair of neighbouring columns on one gate net freed of its contact
  (as a poly strap between them would allow; no strap was drawn), stays unsat at the two placements with such a
  pair, at both origins.

So the gate contacts in the channel are what the XOR2 runs out of. A reason, from the rule values and not
measured: at the column pitch of 0.48 um, a vertical Metal1 line on a diffusion slot (0.16 um wide) keeps the
Metal1 spacing (0.18 um) from the narrow pads on the two gates beside it only when both pads are shifted 0.115 um
away from it; a shifted pad covers the slot on its other side, and two neighbouring pads shifted towards each
other come 0.09 um apart in x, while the three contact heights put two pads at most 0.045 um apart in y. Metal1
therefore crosses the channel at most on every other slot, and every crossing fixes the pads beside it; the other
crossings need Metal2, which lies on the slots only at the origins that put them there. The kit's sg13g2_xor2_1
(read from the kit's GDS) joins the gates of A and of B with poly, by a run below the NMOS diffusion and by jogs
in the channel, and needs four gate contacts for its ten devices. The change that follows is in the layout model:
poly that joins gates of one net, so that fewer columns need a contact in the channel. It departs from the
architecture's straight gate columns and is not built.

## Benchmark

`make bench-generator` runs the generator over the circuits listed in tests/cases/generator/bench.toml, one at a
time, with a check limit of 200,000,000 and a search budget of 2,000,000,000 units, and writes the table to
build/bench/generator.md. The circuits are built from the blocks in cells/common.sp at the kit's sizes. It is a
benchmark, not a test: `make test` does not run it.

The table below is from `make bench-generator BENCH_JOBS=4` on this machine (8 cores) on 2026-12-22, run on the
sources committed along with it (the second commit after 68f95b0). Wall times are with four circuits sharing the
cores, and a `make all` beside them for part of the run. The kit widths come from the kit's LEF.

| circuit | devices | column lower bound | lower-bound sites | width (sites) | kit width (sites) | narrower widths | resource units | largest check | wall time (s) | peak memory (MB) | weakest pin hit points | Metal2 tracks used |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bench_nand2 | 4 | 2 | 4 | 4 | 4 |  | 621,775,106 | 20,000,000 | 305.0 | 168 | 3 (A) | 1 |
| bench_and2 | 6 | 3 | 5 | 5 | 5 |  | 349,555,034 | 35,312,576 | 208.6 | 269 | 1 (A) | 1 |
| bench_nand2_pair | 8 | 4 | 6 | 6 |  |  | 570,449,471 | 40,112,723 | 349.2 | 396 | 1 (A) | 3 |
| bench_gdmr_inv | 10 | 6 | 8 | undecided: cell bench_gdmr_inv: stage routing/columns=6/placement=2/x0=480/feasible at width 8 sites ended undecided (canceled) with rlimit 200000000 (widest tried 8 sites) |  | 8: 4 layouts of 2 placements: 2 routed, 1 unroutable, 1 undecided, further origins not tried | 604,696,338 | 200,000,000 | 405.1 | 718 |  |  |
| bench_gdmr_nand2 | 14 | 8 | 10 | undecided: cell bench_gdmr_nand2: stage routing/columns=8/placement=2/x0=255/feasible at width 10 sites ended undecided (canceled) with rlimit 200000000 (widest tried 10 sites) |  | 10: 2 layouts of 2 placements: 1 unroutable, 1 undecided, further origins not tried | 356,596,881 | 200,000,000 | 212.6 | 1166 |  |  |
| bench_xor2 | 12 | 6 | 8 | undecided: cell bench_xor2: stage routing/columns=8/placement=2/x0=255/feasible at width 10 sites ended undecided (canceled) with rlimit 200000000 (widest tried 10 sites) | 8 | 9: 8 layouts of 4 placements unroutable, further placements and origins not tried; 10: 2 layouts of 2 placements: 1 unroutable, 1 undecided, further origins not tried | 1,017,221,046 | 200,000,000 | 554.9 | 1195 |  |  |
| bench_gdmr_xor2 | 30 | 17 | 20 | undecided: cell bench_gdmr_xor2: stage placement/columns=17/solution=1 ended undecided (canceled) with rlimit 200000000 (no width tried) |  |  | 200,000,000 | 200,000,000 | 12.5 | 62 |  |  |

The NAND2, the AND2 and the two NAND2 on shared inputs route at their lower bound in sites, so no narrower width
exists in this placement model; the AND2 is as wide as sg13g2_and2_1. The hit points are those of the routing
found: for each of these three, some improvements of the objective stayed undecided at the step limit. Our XOR2
does not route: every layout tried at 9 sites is unroutable in the model, and at 10 sites the second layout left
its first check undecided, which stops the search (Known limits gives what was probed beyond it). The GDMR INV
now routes at both origins of its first placement at 8 sites, its lower bound, but the search stops at the fourth
layout there, whose first check is undecided, so it writes no cell: an undecided first check stops the cell even
where a routing is in hand. The GDMR NAND2 stops on an undecided first check at 10 sites, and the GDMR XOR2's
placement check is undecided before any width is tried. These are listed in signoff/pending
(`generator:xor2_route`, `budget:gdmr_solve`).
