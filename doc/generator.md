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
other. At most one contact is drawn per column.

Poly straps. Two neighbouring gate columns of one net can be joined by a GatPoly bar, so that one contact serves
both (sg13g2_xor2_1 joins its gates with poly in the same way). Neighbours are two gate columns with no device
between them; an empty column of a diffusion break may lie between. The bar is as wide as the gate length
(0.13 um; every device of a cell has one gate length, and the generator refuses a cell otherwise), runs from the
outer edge of one stem to the outer edge of the other, and is offered at each of the contact heights in the
channel, and past both diffusion ends where both columns reach there: below the NMOS diffusion with its top at
the GatPoly-to-Activ spacing (Gat.d, 0.07 um) from it, at y = 0.39 to 0.52 um, and above the PMOS diffusion at y = 3.265 to
3.395 um. A bar past the diffusion ends takes nothing from the channel. Where a column holds one row only, its
stem is carried on to a bar in the channel, as it is to its own contacts. A bar is dropped where any of its poly comes within the poly
spacing of fixed poly other than its two stems. In the routing model a strap keeps the poly spacing from every
contact of another column and from every strap of another net. Against a contact on one of its own two columns
it either overlaps the contact's poly or keeps the spacing from it, so that the two leave no notch. At most one
strap is drawn between two columns, and only where one of them has no contact of its own, so no poly is drawn
for nothing. Gates over the diffusion stay straight rectangles; a strap lies off the diffusion, and it is a
routing candidate, not part of the placement. Below, "strap" alone means a poly strap; the Metal1 pieces that tie
a held-on pair to its rail are tie straps.

## Routing

The routing model is built from candidate elements, each with a Boolean per net that it may carry:

| element | where |
|---|---|
| fixed Metal1 | the rails and the Metal1 tie straps |
| contact options | as above, each on its own net |
| gate columns | one per gate column (not a held-on pair's), always there, on its gate net |
| poly straps | as above, each on its gate net |
| Metal1 pieces | on the Metal1 tracks between neighbouring vertical lines, and on the vertical lines between neighbouring tracks; the vertical lines are the diffusion slots and the gates |
| Via1 landings | at each crossing of a Metal1 track and a Metal2 track: the landing alone (0.29 um) and three landings long enough to meet the minimum area alone (0.43 um) |
| Metal2 | on the 0.48 um tracks from one Metal1 track to another, with line ends on the fine grid carrying the minimum-area extension |
| Via1 | at each crossing, on a landing and a Metal2 segment of its net |

A wire is a run of overlapping pieces. The rules between elements are pairwise. Two Metal1 shapes that overlap
join only where one contains the other's extent in x or y (a clean union), and then carry one net; shapes that
touch at an edge or corner, or lie closer than the spacing rule (the wide-metal spacing where it applies), are not
both drawn, except that two pieces of one net closer than the spacing may both be drawn where a third piece of the
net, joined to both, covers the whole space between them. A wire along a track that turns onto a vertical line,
for example, passes within 0.095 um of that line on its next piece, and the piece between covers that space.
Before this page's commit (the one after 60a09f9) this exception was missing, so no wire could run more than one piece past a turn, and every
routing that needed one was missing from the model. Gate poly of two columns keeps the poly spacing, and Metal2 segments on one
track keep the Metal2 spacing end to end. Metal1 elements that would meet a rail or a tie strap of another net are
removed before the model is built.

Connectivity has two layers. In metal (Metal1, Via1, Metal2 and the contacts), a used element that is not its
net's root touches another of its net, a piece of wire (not a landing) touches at least two, so that no wire ends
in a stub, and every used element reaches the net's root through a unary reach encoding. The root is the first
contact group of the net, or, for a net of gates only, one drawn gate contact that the solver picks. The reach
is bounded per element (below). In poly, every gate column (always there) must reach a drawn contact of its
net through its own contact or through straps, so no gate is left floating. The same bounded reach serves there
with no detour: a net's columns and straps form a chain with at most one strap between two columns, so the
shortest way is the only one. Poly never
joins two pieces of metal: a pin whose Metal1 islands met only through a strap would show a router a pin shape
that is not joined to the rest in metal, and a net whose drains met through poly would carry its current through
it. A check whose answer still splits a net into pieces in metal adds a cut to every piece that does not hold the
net's root, and is asked again; with the reach encoding in place no cut has been needed in the runs of this page.

Before the model is built, a breadth-first search through each net's candidates gives every element the fewest
steps to it from each element that may be the net's root. The element's band runs from the least of these to the
greatest plus the detour (`--detour`, 4 steps by default). A drawn element must be reached within its band, and
its reach variables exist only there; neighbours lie at most one step apart from any root, so no element needs a
neighbour's variable outside the neighbour's band. Until this page's commit the bound was one number for every
element (the vertical lines plus the tracks plus four, at least 16, which is 18 for beset_guard2_1), with a
variable for every element at every step, and the proofs that an objective step could not be met took most of
each cell's build.

The band is a restriction of the model, as that bound was. A routing that reaches some element only by a way
more than the detour longer than the longest of its shortest ways is not in the model, so the model's unroutable
answers and its hit-point maxima are answers about the model. tests/unit/test_layout.cpp holds one such routing:
two gate pads of three inverters, joined by metal round the output, need a detour of 7 and are refused at the
default. We chose the detour with probes on the first routable layout of each library cell (a modified build of
the generator of e9011ca, not kept, with the bounded reach behind a switch, a layered poly reach as before, and
a switch that routed one layout only, every check and step limited
to 100,000,000 units, four runs sharing the 8 cores):

| bound | beset_guard2_1 weakest pin, total hit points | time (s) | beset_tgf_inv_1 weakest pin, total | time (s) |
|---|---|---|---|---|
| 18 for every element (the previous model) | 3, 11 | 39.8 | 4, 8 | 15.2 |
| detour 2 | 3, 10 | 3.4 | 4, 8 | 2.2 |
| detour 4 | 3, 11 | 6.6 | 4, 8 | 3.1 |
| detour 6 | 3, 11 | 16.0 | 4, 8 | 3.9 |
| detour 8 | 3, 11 | 16.4 | 4, 8 | 7.6 |

Every step was decided in these runs. A detour of 4 is the least that gives both cells the optimum of the
previous model at that layout. With the same probe build searching every layout, beset_guard2_1 took 64.7 s at a
detour of 6, over the architecture's 60 s for a cell, and 28.6 s at 4.

Minimum area is kept per Metal1 island. Every net holds at least one element that meets the area alone (a strip
with enough contacts, a wide gate pad, a vertical piece, a long landing), and a landing too short to meet it must
touch such an element of its net directly. A Metal1 island that reaches the rest of its net through Metal2 holds
a landing, which meets the area or touches an element that does, so the island meets it; a net with one island
holds its element.

A hit point is a crossing of a Metal2 track and a Metal1 track where a landing of the pin's net is drawn (a wide
gate pad counts where it contains the whole landing at the crossing) and no Metal2 of the cell lies within one
Via1 landing on that track. The objective is
lexicographic: the hit points of the weakest pin, then the total, then fewer Metal2 segments. It is sought by
plain checks with tightening bounds. The routing model is Boolean, so it is solved on z3's SAT core for finite
domains (`QF_FD`), and each bound is a cardinality constraint (`z3::atleast` on each pin's hit points or on all of
them, `z3::atmost` on the Metal2 segments) rather than a sum of integers. The placement, whose spans are
integers, stays on the SMT core. A routing on the SMT core is refused, so a test cannot route on the wrong
core by mistake. The first check at a layout (is there a routing with at least one hit point
on every pin) must be decided within the check limit while no layout has routed yet, and an undecided one then
stops the cell, as does an undecided placement check. Once a routing is in hand, an undecided first check at a
later layout is counted as undecided at its width in the report and the search goes on, so a cell that has routed
is never lost to a later layout (before this page's commit it was: the GDMR INV of the benchmark routed at two
layouts and then stopped on the fourth). Each improvement after the first check has its own limit. An
improvement left undecided there ends that part of the search with the best routing found, and the report lists
it under `undecided_steps`. The routing kept is complete and legal, but its hit points are not shown to be the
most, so such a cell must have a row `objective:CELL` in signoff/pending that names every undecided step.
`make test` checks this in its `objective` stage (tools/check_objective_rows.py), which fails on a cell whose
report lists a step that no row names, on a row left for a cell whose steps are all decided, and on a report that
is missing or cannot be read. With the limits below, both library cells decide every step.

## Search and report

Among the layouts that route at the first column count where any does, the narrowest width wins, then the
better objective. build/beset/CELL.json holds the chosen width and layout (`chosen_layout`, its stage name), the hit points of each pin, the Metal2 tracks
used, every check with its status, its core and its resource count, and the search: the lower bound in columns and in sites,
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
larger of two distances from it: the poly spacing's half plus the poly pad, and the Activ extension plus the
largest of half the Activ spacing, the pSD enclosure of PMOS Activ (pSD.c, 0.18 um) less the pSD overhang past
the edge (0.07 um), and the NWell enclosure (NW.c, 0.31 um) less the NWell overhang (0.24 um). A cell checked
alone sees its implant end at the overhang; before this page's commit the PMOS diffusion could come 0.175 um
from the pSD edge at the leftmost origin, which the kit's DRC flags as pSD.c (found on a benchmark cell; neither
library cell had that origin). The right edge mirrors the left.

| limit | default | largest count in `make all` | headroom | option |
|---|---|---|---|---|
| one check | 100,000,000 | 4,817,794 (beset_tgf_inv_1's first check at its fourth placement at 6 sites, unsat) | 20.8 times | `--rlimit` |
| one improvement of the objective | 100,000,000 (never above the check limit) | 22,138,787 (beset_guard2_1, total_hits>=11 at its second placement, unsat) | 4.5 times | `--step-rlimit` |
| one cell's whole search | none | 145,436,849 (beset_guard2_1, 32 checks) | | `--search-rlimit` |
| the detour of the reach | 4 steps | | | `--detour` |

The limits and `--seed` take whole numbers written in digits; `2e9` or `20M` is refused, not read as 2 or 20.

The counts are from the `make all` of 2026-12-23 on the sources committed with this page. beset_guard2_1 built
in 25.7 s and beset_tgf_inv_1 in 10.6 s there (the reports' `stage_seconds`, with the two cells and then the
characterisation sharing the machine), and each alone on one core (`taskset`) in 29.5 s and 10.3 s. The step limit
was 20,000,000 until this page's commit, when both cells left steps undecided at it; it now equals the check
limit, so that the largest step seen has a headroom of about 4.5. The GDMR cells of the benchmark need more
(Benchmark), and the limits for them belong to the GDMR budgets (`budget:gdmr_solve`).

## Known limits

Metal1 is the only layer that runs across the cell, and every gate contact in the channel sits on or near the
track at y = 1.68 um, so a stretch of the cell offers few horizontal tracks to nets that pass it: y = 1.26 um over
NMOS diffusion contacted at its lower end, y = 2.10 and 2.52 um over PMOS diffusion contacted at its upper end,
y = 2.94 um over PMOS diffusion contacted at its lower end, and y = 1.68 um, which every gate contact of another
net interrupts. A drain-to-drain crossing of the channel in Metal1 is a wall for all of them, so such crossings go
to Metal2 where they can. This follows from the rule values above; it was not measured.

With beset_guard2_1 the objective's order costs the output hit points. A routing with at least 2 hit points on A
and B and 9 on Y is unsat at both of its placements and both origins at 4 sites, and at all four placements
tried at 5 sites, and sat at 6 sites (a probe that added those floors to the first check of the model of a4c1db2,
whose poly reach was still layered, with the limit at 1,000,000,000 units). The previous model, with one reach bound for every element, found it sat
at 5 sites. So the weakest pin's 3 hit points come with 5 on Y.

### How our XOR2 was made to route

Our twelve-transistor XOR2 (bench_xor2) found no routing in the earlier models, and neither did a
transmission-gate XOR2 or an XOR2 of a NOR2 into an AOI21. Probes with modified builds of this generator (not
kept) looked for what was short, in this order:

1. With one gate contact per column in the channel, a transmission-gate XOR2 was unsat at every layout tried
   from 8 to 11 sites, and turned sat at its first layout at 8 sites only when no gate column needed a contact.
   That pointed at the contacts in the channel, and the poly straps (Layout options) followed.
2. With the straps and the SAT core, the NOR2 into AOI21 XOR2 (10 devices, the topology of sg13g2_xor2_1) was
   still unsat at all four placements at 8 sites. At its fourth placement, origin x0 = 480 nm, the plain
   feasibility check was repeated with the connectivity of some nets left out. Any two of its five nets routed
   together, and so did every three but A, B and the NOR2 output, which each join gates across the other two's
   columns.
3. A routing of those three was written down from the rule values (B on the track at y = 2.10 um, A on 1.26 um,
   the NOR2 output on 2.52 um with Metal2 between its drains) and put to the model as assumptions, one literal for
   each element. The unsat core held two elements of A: the vertical piece at x = 1.755 um from the track at
   1.26 um up to its gate contact, and the second piece of the track wire beyond it. They lie 0.095 um apart,
   within the Metal1 spacing, and the rule that two pieces closer than the spacing are never both drawn held even
   for one net with the first piece covering the space between them. So no wire could run more than one piece
   past a turn. The exception (Routing) removed that.
4. After it, the first layout of the twelve-transistor XOR2 at 9 sites stayed unsat at both origins in a plain
   feasibility check (854 and 903 million units), while the NOR2 into AOI21 XOR2 was sat at its first placement
   at 8 sites, origin x0 = 480 nm (996 million units, no hit-point floor).

We therefore take the NOR2 into AOI21 circuit as our XOR2 (beset_xor2_aoi in cells/common.sp, bench_xor2_aoi in
the benchmark). It routes at 8 sites, the kit's width (Benchmark). The twelve-transistor XOR2 stays in the
benchmark as the circuit it was, and its row says how far it got.

## Benchmark

`make bench-generator` runs the generator over the circuits listed in tests/cases/generator/bench.toml, one at a
time unless `BENCH_JOBS` says otherwise, with a check limit and a search budget of 2,000,000,000 units each, and
writes the table to build/bench/generator.md. The circuits are built from the blocks in cells/common.sp at the
kit's sizes. It is a benchmark, not a test: `make test` does not run it. The check limit was 200,000,000 until
this page's commit; the XOR2's first check at its routed layout took 308 million units, so it was raised.

The table below is from `make bench-generator BENCH_JOBS=4 BENCH_RLIMIT=2000000000` on this machine (8 cores) on
2026-12-23, run on the sources committed along with it (the commit after 276ca8f), with the step limit at its
default of 100,000,000 units and nothing else running. Wall times are with four circuits sharing the cores. The
kit widths come from the kit's LEF. Placement units are the SMT core's and routing units the SAT core's, which are
not comparable, so they are kept apart.

| circuit | devices | column lower bound | lower-bound sites | width (sites) | kit width (sites) | narrower widths | placement units (SMT) | routing units (SAT) | largest routing check | wall time (s) | peak memory (MB) | weakest pin hit points | Metal2 tracks used |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bench_nand2 | 4 | 2 | 4 | 4 | 4 |  | 30,347 | 166,855,427 | 12,803,980 | 29.6 | 120 | 3 (A) | 1 |
| bench_and2 | 6 | 3 | 5 | 5 | 5 |  | 91,930 | 186,130,148 | 26,567,806 | 41.7 | 178 | 2 (A) | 1 |
| bench_nand2_pair | 8 | 4 | 6 | 6 |  |  | 649,510 | 1,887,083,600 | 100,000,000 | 692.9 | 311 | 4 (A) | 1 |
| bench_gdmr_inv | 10 | 6 | 8 | 8 |  |  | 2,693,606 | 871,034,625 | 75,367,175 | 274.4 | 372 | 4 (A) | 3 |
| bench_gdmr_nand2 | 14 | 8 | 10 | 10 |  |  | 86,949,079 | 951,395,199 | 100,000,000 | 392.9 | 501 | 3 (A) | 3 |
| bench_xor2 | 12 | 6 | 8 | no route: cell bench_xor2: no placement routes within 4 columns above the lower bound 6 (widest tried 12 sites) (widest tried 12 sites) | 8 | 9: 8 layouts of 4 placements unroutable, further placements and origins not tried; 10: 4 layouts of 4 placements unroutable, further placements and origins not tried; 11: 4 layouts of 4 placements unroutable, further placements and origins not tried; 12: 4 layouts of 4 placements unroutable, further placements and origins not tried | 842,166,021 | 893,953,505 | 90,652,797 | 355.2 | 517 |  |  |
| bench_xor2_aoi | 10 | 6 | 8 | 8 | 8 |  | 7,195,552 | 428,786,830 | 76,737,843 | 119.7 | 448 | 1 (A) | 1 |
| bench_gdmr_xor2 | 30 | 17 | 20 | undecided: cell bench_gdmr_xor2: stage placement/columns=17/solution=1 ended undecided (canceled) with rlimit 2000000000 (no width tried) |  |  | 2,000,000,000 | 0 |  | 151.9 | 82 |  |  |

Every circuit that routed before routes at the same width, each at its lower bound in sites: the NAND2 and the
AND2 as wide as the kit's cells, the two NAND2 on shared inputs at 6 sites, the GDMR INV at 8, the GDMR NAND2 at
10, and our XOR2 (bench_xor2_aoi, Known limits) at 8, as wide as sg13g2_xor2_1. Against the run at e9011ca, every
circuit that reached routing used less memory, and every one of those but bench_nand2_pair took less time: the GDMR INV 274 s where it took
1394 s, the GDMR NAND2 393 s where it took 1787 s, and the XOR2 120 s where it took 812 s. bench_nand2_pair took
693 s where it took 211 s, because its improvements now run to a step limit five times higher. The chosen
routings of all but bench_nand2_pair decided every step of the objective; bench_nand2_pair left min_pin_hits>=5
and total_hits>=17 undecided. A "largest routing check" of exactly 100,000,000 is an improvement that stopped at
the step limit, at a layout that was not chosen unless the row says so. bench_xor2_aoi's pins A and Y have one
hit point each and B twelve; min_pin_hits>=2 was decided unsat at that layout.

An earlier run of the benchmark on a4c1db2, whose poly reach was still the layered encoding of one bound, gave
the same widths and weakest pins. Its routing units were within 13 % of these for every circuit but
bench_nand2_pair (1.55 billion there, 1.89 billion here), and bench_nand2_pair took 430 s.

The twelve-transistor XOR2 is now proved unroutable in this model at every layout tried from 9 to 12 sites,
where before its first check at 9 sites was undecided at 2,000,000,000 units. Four placements and at most two
origins were tried at each width, so that is not a proof for the circuit, and the detour bound may be what
refuses it. The GDMR XOR2, built from two of those, stops on its first placement check at 17 columns, undecided at
2,000,000,000 units on the SMT core. A GDMR XOR2 of our new XOR2 is not in the table yet.

The GDMR cells are still outside the budgets of 60 s and 1.5 GB (GDMR INV and GDMR NAND2) and 5 minutes and 3 GB
(GDMR XOR2) in time, though no longer in memory: the GDMR INV took 274 s and the GDMR NAND2 393 s, at most
501 MB. The first routing checks at their chosen layouts took 12.4 million units (GDMR INV) and 25.4 million
(GDMR NAND2). They stay in signoff/pending as `budget:gdmr_solve`.

The benchmark cells that route were checked with the kit's KLayout decks outside the benchmark, on the GDS and
CDL of this run: bench_nand2, bench_and2, bench_nand2_pair, bench_gdmr_inv, bench_gdmr_nand2 and bench_xor2_aoi
pass DRC (run_drc.py with `--no_density`) and LVS (run_lvs.py).
