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
count the placer gives up to four placements, and each has up to three origins (x of the leftmost diffusion
slot): the leftmost, and the first positions that put a slot on a Metal2 track. A placement at one origin is a
layout. All the layouts of a column count are ranked before any routing model is built (Search and report).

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
check left undecided ends the ranking: the placement found so far is given, and the rest, at this column count
and every later one, come in the solver's order with no bound check, because each further one would most likely
spend the step limit again (the GDMR XOR2 of the benchmark spent 100,000,000 units on each of five undecided bound checks before this
rule). So the order is least first only where every bound check was decided, and only the unbounded check can
say that the placements are all given (a unit test starves every bound check and gets the same placements, and
another counts one bound check in all). For the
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

Replicated logic is placed once. Two top-level calls of one subcircuit whose nets agree on every port but the
subcircuit's outputs (O in its `*.PININFO`), and differ on at least one output, are a replica pair, and their
devices are matched by their names inside the call. The second call's devices repeat the first's, shifted by
one offset with equal flips, or mirror them about one axis with inverted flips; a Boolean per pair chooses
which. A call joins one pair at most, and a subcircuit without `*.PININFO` gives none. The two halves of every
GDMR cell of the benchmark are such a pair, and so are the two NAND2 of bench_nand2_pair. The offset is a free
integer, so either copy may lie left of the other. A circuit without a pair gets the same placement model as
before, and beset_guard2_1 and beset_tgf_inv_1 have none. The report lists each pair and whether the chosen
placement repeats or mirrors it (`replicas`).

The rule is a restriction of the placement model, not only a removal of symmetric solutions: the GDMR INV has
40 placements at 6 columns where it had 48, and the first placement of the
GDMR XOR2 of our XOR2 (bench_gdmr_xor2_aoi) at 16 columns has a span of 117 where it had 158 (a placement-only
program built against both sources, not kept). The lower bound does not know the rule, so a count near the
bound can hold no placement under it; the placer then says so with an unsat check. The benchmark holds each
routed circuit to its previous width (Benchmark).

Still to add (listed as `set:replica_drain_distance` in signoff/pending): matching output drains of the two
replicas must lie at least a minimum distance apart, so that one particle cannot reach both. The distance is
chosen with the split-strike case of the critical-charge bench (doc/set_study.md).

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

An inner net (one that is not a pin) may carry Metal1 pieces and Metal2 segments only within a window beyond
its terminals' extent in x (its contact strips and gate stems): 480 nm, one Metal2 pitch, on either side
(`--net-window`). Pins are not held, because their Metal1 runs along the tracks to reach more Metal2 tracks. The
window is a restriction of the model like the detour. We chose it with probes on the layouts that the
benchmark of da10577 chose for the GDMR INV (placement 4 at x0 = 260 nm) and the GDMR NAND2 (placement 1 at
x0 = 260 nm), with a modified build of da10577 that had the window behind a switch (not kept):

| inner nets' window | GDMR INV weakest, total, units of the layout | GDMR NAND2 weakest, total, units of the layout |
|---|---|---|
| none | 4, 8, 102 million | 3, 10, 166 million |
| 0 | 4, 8, 93 million | 3, 10, 100 million |
| 480 nm | 4, 8, 125 million | 3, 10, 102 million |

A window of 0 gained nothing over 480 nm at the NAND2 and would keep an inner net from stepping past its
outermost terminal, so we keep one pitch of room. Holding the pins too (480 nm on every net) cost hit points:
the GDMR INV's weakest pin fell to 3 at that layout. Both library cells keep their widths and hit points with
the window.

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
stops the cell, as does an undecided placement check. Once a routing is in hand, a later layout's first check
is the comparison's `beats` check (Search and report), and one left undecided counts the layout as not compared;
the search goes on, so a cell that has routed is never lost to a later layout. Each improvement after the first
check has its own limit. An
improvement left undecided there ends that part of the search with the best routing found, and the report lists
it under `undecided_steps`. The routing kept is complete and legal, but its hit points are not shown to be the
most, so such a cell must have a row `objective:CELL` in signoff/pending that names every undecided step.
`make test` checks this in its `objective` stage (tools/check_objective_rows.py), which fails on a cell whose
report lists a step that no row names, on a row left for a cell whose steps are all decided, and on a report that
is missing or cannot be read. With the limits below, both library cells decide every step.

## Search and report

At each column count the layouts are ranked before any routing model is built: the narrower first, then the
layout whose origin comes earlier among its placement's origins (so that the first origin of every placement
comes before the second of any), then the placement with the lower track density (the most signal nets that
cross one gap between neighbouring terminal positions, counted as the span counts), then the lower span. Equal estimates keep the placer's
order. The density only reorders the four placements that the placer gives by span; a placement of lower
density and a larger span is not drawn. The first layout in that order that routes gets the whole objective search
(Routing), each step under the step limit. Every later layout as wide as it is compared with the routing in
hand: its first check asks for a routing that beats it (more hit points on the weakest pin, or as many and more
in total, or as many of both and fewer Metal2 segments), recorded as
`beats(min_pin_hits=M,total_hits=T,metal2_segments=S)`. Unsat means the layout cannot beat it. Sat starts the
objective search there from the routing found, and the layout's routing takes the place of the one in hand. A
wider layout is not routed at all, since it cannot win. The ranking puts narrower layouts first, so no layout
narrower than the routing in hand comes up at that column count, and the search ends with it.

The comparisons of a cell share one budget of resource units (`--compare-rlimit`, 40,000,000 by default), and
every check of a compared layout runs within what is left of it as well as under the step limit. A comparison
whose first check runs out, whether at the budget or at the step limit, is counted as not compared and the
routing in hand is kept. One that runs out later
has already beaten the routing in hand, so its routing is kept with the steps left undecided listed in
`undecided_steps`, as for any undecided improvement. Once the budget is spent the remaining layouts are not
routed. The budget is why the search no longer proves every layout's optimum: a routing proof is spent only
where it can pay. In the benchmark run of this page the GDMR INV and GDMR NAND2 chose the first layout in rank
order, with the row order, weakest pin and total that the generator of da10577 found by searching every layout
in full (Benchmark). Both library cells keep their widths and hit points (doc/cells.md); beset_tgf_inv_1's
routing changed, because its chosen layout's search now starts from the routing that beat its first layout.

Before a routing is in hand, proofs that a layout cannot route are the dear ones (the GDMR XOR2 of the benchmark run
of this page spent 44 to 96 million units on each). So a column count gives up after two layouts proved unroutable
(`--unroutable-per-columns`), counts the rest as untried, and the search goes on at the next column count. With
the origins interleaved, the two are the first origins of two placements. The limit can cost a narrower width
where only a third layout routes; the benchmark's width check would show that for its circuits.

The layout chosen is the narrowest routed, then the one with the better objective, and of equals the first.
build/beset/CELL.json holds the chosen width and layout (`chosen_layout`, its stage name), the hit points of
each pin, the Metal2 tracks used, every check with its status, its core and its resource count, and the search:
the lower bound in columns and in sites, the limits, the window and the unroutable limit, and for each width tried
the placements and origins tried, whether the placer ran out of placements there, whether every origin on the
grid was tried, and how many layouts routed, were proved unroutable, were left undecided, could not beat the
routing in hand (`not_better`), were not compared with it because the budget ran out (`not_compared`), were not
routed because they were wider (`wider`), or were left untried after the unroutable limit (`untried`). It also
holds the replica pairs and the generator's peak resident memory (`peak_memory_kb`, read from the operating
system at the end, informational like the seconds).

A layout left uncompared for the budget is of the same kind as a placement the search never drew (it tries four
of many at each width): the objective is proved the most at the chosen layout only, and the report says how
many layouts were not compared. So an uncompared layout needs no row in signoff/pending, while an undecided
step of the chosen layout does. A width is proved unroutable only where every
placement at every origin was proved so; the generator tries four placements, three origins and two unroutable
layouts a column count, so in practice a narrower width is reported as not fully tried.

The report is written however the search ends: routed (exit 0); no route within four columns above the bound
(`--max-extra-columns`), exit 1, with a message that names the cell, the widest width tried, and for each width
the layouts tried and what came of them; undecided (exit 3); or the search's own resource budget spent
(`--search-rlimit`, off by default; exit 1, with the same account of the widths). The search budget is compared
after each layout with the units of every check so far, placement checks included, so a routing in hand is kept
and a search without one stops there. GDS, LEF and CDL are written only for a routed cell. For example,
beset_tgf_inv_1 held to its lower bound (`--max-extra-columns 0`) ends with "no placement routes within 0
columns above the lower bound 2 (widest tried 5 sites); widths tried: 5 sites, 1 layout of 1 placement tried: 0
routed, 1 unroutable, 0 undecided, other origins on the grid not tried" (tests/test_generator_search.py). The
placer has one placement there, and the other origins are the grid positions that the three origin choices
leave out.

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

The limits are set from the largest decided counts of the benchmark run below (Benchmark), all circuits
together, and of the library cells' `make all`:

| limit | default | largest decided count | headroom | option |
|---|---|---|---|---|
| one check (first checks on the SAT core, unbounded placement checks on the SMT core) | 250,000,000 | 96,253,052 (SAT: bench_gdmr_xor2_aoi's first check at 19 columns, unsat); 44,937,116 (SMT: its placement at 19 columns, sat) | 2.6 times | `--rlimit` |
| one improvement of the objective, and one bound check of the placer (SMT) | 150,000,000 (never above the check limit) | 128,680,930 (bench_nand2_pair, an improvement at its first layout); 74,787,729 (bench_xor2_aoi, min_pin_hits>=2, unsat); 73,993,894 (SMT: bench_xor2's span<=39 at 8 columns, unsat) | 1.2 times over the first, 2.0 over the next | `--step-rlimit` |
| the comparisons of one cell, together | 40,000,000 | spent in full by bench_gdmr_inv, bench_gdmr_nand2, bench_nand2_pair and bench_xor2_aoi; 36,428,400 by bench_and2 | set for the 60 s budget (below) | `--compare-rlimit` |
| one cell's whole search | none | 962,769,479 (bench_gdmr_xor2_aoi, no routing) | | `--search-rlimit` |
| layouts proved unroutable at one column count before the next | 2 | | | `--unroutable-per-columns` |
| the detour of the reach | 4 steps | | | `--detour` |
| the inner nets' window | 480 nm | | | `--net-window` |

The limits and `--seed` take whole numbers written in digits; `2e9` or `20M` is refused, not read as 2 or 20.

The check limit was 100,000,000 until this page's commit, below the GDMR XOR2's first checks. The step limit
was 100,000,000 too, and bench_nand2_pair left one improvement undecided at it; at 150,000,000 it decides it,
with little headroom. The one undecided count of 2,000,000,000 units in the benchmark's history, the GDMR XOR2
of the twelve-transistor XOR2's placement at 18 columns, is not one that a limit can serve: at 17 columns its
placement was proved to have none at 1.91 billion units. The comparisons' budget is set for the GDMR NAND2's 60 s: its
placement and first layout spend about 144 million units, and with 40 million more for comparisons its slowest
run on one core took 53.5 s (Benchmark). At that budget the library cells spend 35 million (beset_guard2_1) and
25 million (beset_tgf_inv_1) on comparing all but one of their layouts, and keep their routings
(doc/cells.md). beset_guard2_1 built in 16.9 s and beset_tgf_inv_1 in 11.3 s in the `make
all` of this page (the reports' `stage_seconds`, the two cells side by side). The GDMR XOR2 has no routing yet,
so no count of its objective sets a limit (`budget:gdmr_solve`).

Every limit is a count, so the generator itself bounds neither time nor memory; the report records both
(`stage_seconds`, `peak_memory_kb`). `make` bounds how many cells solve at once instead: the cells stage runs with
SOLVE_JOBS job slots of its own, the memory available (MemAvailable in /proc/meminfo) divided by 3000 MB (the
architecture's budget for the largest cell, a GDMR XOR2) and at most the cores, and it says how many and why. On
this machine that is 7 (about 23,700 MB available, 8 cores); `make SOLVE_JOBS=N` overrides it, and make stops if
the memory available cannot be read (tests/test_make.py).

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
time unless `BENCH_JOBS` says otherwise, at the generator's check limit and with a search budget of
2,000,000,000 units, and writes the table to build/bench/generator.md. The circuits are built from the blocks in
cells/common.sp at the kit's sizes. A circuit with a `width` in bench.toml (the width at which it routed in the
last committed run) fails the run when it comes out wider or does not route. It is a benchmark, not a test:
`make test` does not run it.

The table below is from `make bench-generator BENCH_JOBS=4` on this machine (8 cores) on 2026-12-23, run on the
sources committed along with it, at the default limits (check 250,000,000, step 150,000,000, comparisons
40,000,000 units). Wall times are with four circuits sharing the cores and two timing runs of the GDMR INV and
GDMR NAND2 beside them, so they are longer than alone (below). The kit widths come from the kit's LEF. Placement
units are the SMT core's and routing units the SAT core's, which are not comparable, so they are kept apart. A
"largest routing check" of exactly 40,000,000 is the comparisons' budget running out.

| circuit | devices | column lower bound | lower-bound sites | width (sites) | kit width (sites) | narrower widths | layouts at the chosen width | undecided steps | placement units (SMT) | routing units (SAT) | largest routing check | wall time (s) | peak memory (MB) | weakest pin hit points | Metal2 tracks used |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bench_nand2 | 4 | 2 | 4 | 4 | 4 |  | 3 routed, 1 not better, 4 not compared | 0 | 30,347 | 53,796,770 | 8,468,623 | 15.2 | 116 | 3 (A) | 1 |
| bench_and2 | 6 | 3 | 5 | 5 | 5 |  | 2 routed, 2 not compared | 0 | 91,930 | 81,927,432 | 27,523,190 | 24.9 | 173 | 2 (A) | 1 |
| bench_nand2_pair | 8 | 4 | 6 | 6 |  |  | 1 routed, 7 not compared | 0 | 1,438,799 | 271,124,890 | 128,680,930 | 123.4 | 284 | 3 (Z) | 1 |
| bench_gdmr_inv | 10 | 6 | 8 | 8 |  |  | 1 routed, 7 not compared | 0 | 4,316,619 | 165,317,056 | 40,000,000 | 73.2 | 302 | 4 (A) | 3 |
| bench_gdmr_nand2 | 14 | 8 | 10 | 10 |  |  | 1 routed, 3 not compared | 0 | 41,532,583 | 142,109,940 | 40,000,000 | 67.1 | 434 | 3 (B) | 3 |
| bench_xor2 | 12 | 6 | 8 | no route: cell bench_xor2: no placement routes within 4 columns above the lower bound 6 (widest tried 12 sites); widths tried: 9 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 6 layouts left untried, further placements not tried, other origins on the grid not tried; 10 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 2 layouts left untried, further placements not tried, other origins on the grid not tried; 11 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 2 layouts left untried, further placements not tried, other origins on the grid not tried; 12 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 2 layouts left untried, further placements not tried, other origins on the grid not tried (widest tried 12 sites) | 8 | 9: 2 layouts of 4 placements unroutable, further placements and origins not tried; 10: 2 layouts of 4 placements unroutable, further placements and origins not tried; 11: 2 layouts of 4 placements unroutable, further placements and origins not tried; 12: 2 layouts of 4 placements unroutable, further placements and origins not tried |  |  | 528,937,092 | 322,500,602 | 65,481,033 | 151.4 | 664 |  |  |
| bench_xor2_aoi | 10 | 6 | 8 | 8 | 8 |  | 1 routed, 1 not better, 6 not compared | 0 | 7,195,552 | 213,199,001 | 74,787,729 | 85.3 | 341 | 1 (A) | 1 |
| bench_gdmr_xor2 | 30 | 17 | 20 | undecided: cell bench_gdmr_xor2: stage placement/columns=17/solution=1 ended undecided (canceled) with rlimit 250000000 (no width tried) |  |  |  |  | 250,000,000 | 0 |  | 16.8 | 61 |  |  |
| bench_gdmr_xor2_aoi | 26 | 16 | 19 | no route: cell bench_gdmr_xor2_aoi: no placement routes within 4 columns above the lower bound 16 (widest tried 23 sites); widths tried: 19 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 6 layouts left untried, further placements not tried, other origins on the grid not tried; 20 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 6 layouts left untried, further placements not tried, other origins on the grid not tried; 21 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 6 layouts left untried, further placements not tried, other origins on the grid not tried; 22 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 6 layouts left untried, further placements not tried, other origins on the grid not tried; 23 sites, 2 layouts of 4 placements tried: 0 routed, 2 unroutable, 0 undecided, 6 layouts left untried, further placements not tried, other origins on the grid not tried (widest tried 23 sites) |  | 19: 2 layouts of 4 placements unroutable, further placements and origins not tried; 20: 2 layouts of 4 placements unroutable, further placements and origins not tried; 21: 2 layouts of 4 placements unroutable, further placements and origins not tried; 22: 2 layouts of 4 placements unroutable, further placements and origins not tried; 23: 2 layouts of 4 placements unroutable, further placements and origins not tried |  |  | 421,470,776 | 591,298,703 | 96,253,052 | 340.2 | 1621 |  |  |

Every circuit that routed before routes at the same width, with the same weakest pin as in the run of da10577
for all but bench_nand2_pair, whose weakest pin has 3 hit points where it had 4 (its comparisons ran out after its
first layout; its two NAND2 are now a replica pair). The run exited 0: no circuit came out wider.

The GDMR budgets of the architecture, with each cell timed as a whole process pinned to one core (three runs,
the two cells side by side on two cores and nothing else running, at the default limits, on the sources
committed with this page):

| circuit | target | width (sites) | wall time, median (min to max) | peak memory | weakest pin, total | before this change |
|---|---|---|---|---|---|---|
| bench_gdmr_inv | 12 sites, 60 s, 1.5 GB | 8 | 52.9 s (42.9 to 53.8 s) | 299 MB | 4, 8 | 8 sites, 244.5 s, 352 MB, 4, 8 |
| bench_gdmr_nand2 | 12 sites, 60 s, 1.5 GB | 10 | 45.6 s (45.3 to 53.5 s) | 434 MB | 3, 10 | 10 sites, 315.8 s, 501 MB, 3, 10 |
| bench_gdmr_xor2_aoi | 24 sites (three times our XOR2's 8), 5 minutes, 3 GB | no routing up to 23 sites | 340.2 s in the run above | 1,621 MB | | |

The figures before the change are the medians of two runs of the generator of da10577, paired run by run with
two of the new one on the same core, at its default limits (check and step 100,000,000 units), with the new
generator at 44.4 s (GDMR INV) and 43.2 s (GDMR NAND2) in those pairs. The spread between the runs of one
binary is the machine's: every run of a cell spends the same units.

The GDMR INV and GDMR NAND2 meet their targets in time, memory and width. Each chose the first layout in rank
order (placement 1, x0 = 260 nm), and each has the row order of the layout that the generator of da10577 chose
after searching every layout in full, with the same weakest pin and total (GDMR INV 4 and 8, GDMR NAND2 3 and
10; the GDMR NAND2's hit points now fall A 4, B 3 where they fell A 3, B 4). The first comparison of each ran
out of the budget, so the other layouts were not compared.

The GDMR XOR2 of our XOR2 does not meet its target: it finds no routing within four columns above its bound of 16
(19 to 23 sites), where the first two layouts of each column count were unroutable at 44 to 96 million units a
check, and the run took 340 s under the load above. Its placement comes unranked after the first bound check, so
its layouts are in the solver's order. A probe that held both replicas to the order of the replica's own first
placement (ranked, span 99 at 16 columns) was unroutable at the first two layouts of 16 to 19 columns as well
(71 to 112 million units a check; a modified build of this page's generator, not kept). The architecture's
fallback, the replica solved once and placed twice with only the nets between the parts left to the routing
model, is not built. The GDMR XOR2 of the twelve-transistor XOR2 (bench_gdmr_xor2) stops on its first placement
check at 17 columns, undecided at the check limit; at 2,000,000,000 units that check was unsat (1.91 billion
units), and the next count's was undecided. Both stay in signoff/pending as `budget:gdmr_solve`.

The benchmark cells that route were checked with the kit's KLayout decks outside the benchmark, on the GDS and
CDL of the run above: bench_nand2, bench_and2, bench_nand2_pair, bench_gdmr_inv, bench_gdmr_nand2 and
bench_xor2_aoi pass DRC (run_drc.py with `--no_density`) and LVS (run_lvs.py).
