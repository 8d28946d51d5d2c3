Design review table
===================

This table holds every failing case found in the plan, with its severity, the fix the architecture now carries,
and the test or run that will catch it if it comes back. Rows 1 to 10 are the findings of the Design review of the
BESET architecture. Rows 11 and 12 come from a second reading of the plan and concern the SET study.

Where a row says "not built yet", the check is part of the architecture and is listed in ``signoff/pending``
until it runs. A row is closed only when its check runs in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The flow's buffer removal deletes beset_stbuf_1, and its repair step can replace a GDMR cell with a kit cell
       of the same function. The routed check then fails, or the hardened path quietly holds kit cells.
     - blocker
     - Every BESET instance is marked ``dont_touch`` before the floorplan.
     - The block-masters test on the routed netlist of path10_beset. Not built yet.
   * - 2
     - With Metal2 only on the 0.48 um tracks, the gaps between Metal2 shapes are either far above or far below the
       spacing rule, so a solver constraint 5 nm below the rule changes no layout and the Metal2 fault catches
       nothing.
     - blocker
     - Metal2 line ends sit on a fine grid and carry their minimum-area extension, so the end-to-end spacing binds.
       The fault names a cell whose clean GDS has a gap exactly at the rule, or stays a listed miss.
     - The Metal2 ``[[fault]]``, with a test that the patched build's GDS differs from the clean one. Not built
       yet.
   * - 3
     - Cutting the link from the second replica to the guard gate in the circuit description changes the CDL and
       the layout together, so LVS still matches.
     - major
     - LVS compares each layout with the committed ``views/cdl``, and the fault's build remakes only that cell's
       GDS.
     - Built: tests/faults/gdmr_link_cut.patch moves the guard gate's second input of beset_gdmr_nand2_1 to a
       net of its own, and its ``[[fault]]`` remakes only build/gds/beset_gdmr_nand2_1.gds, with ``fails`` on
       lvs of that cell.
   * - 4
     - The platform's track script puts Metal2 tracks at 0.42 um in x, so the cells' hit points at 0.48 um miss
       the router's tracks.
     - minor
     - The block uses our own track script, 0.48 um in x and 0.42 um in y on Metal1 to Metal5.
     - OpenROAD's pin-access table on path10_beset. Not built yet.
   * - 5
     - The stage budgets were set on 8 cores. The plan's review estimated the same stages at about 240 minutes
       on the 2-core CI machine, four times the specification's limit of 60 minutes.
     - blocker
     - The budget is counted in CPU minutes (120 in all), the ff corner waits until there is room, and the budget
       is checked with one run under ``taskset -c 0,1``.
     - A recorded 2-core CI run. Not made yet.
   * - 6
     - The guard gate's floating state starts from a leakage operating point, and a strike there meets only the
       node's capacitance. Taking the least charge over every state makes beset_guard2_1 miss its kit
       counterpart by construction.
     - major
     - The held value is set by a preceding transient. The cell's figure is taken over the states its function
       allows (A = B), and the floating states are reported apart. The guard stacks and the polarity inverter are
       sized against the kit figure.
     - The critical-charge bench on beset_guard2_1 and sg13g2_nand2_1. Not built yet.
   * - 7
     - One lexicographic optimum over placement and routing does not decide for beset_gdmr_xor2_1, and a spent
       solver limit stopped ``make`` for every cell.
     - blocker
     - A lower bound on the width is computed outside z3, widths are tried upward with plain satisfiability
       checks, routing is a second model, the replica symmetry is removed, and ``make -k`` builds each cell on
       its own.
     - Built for the first two cells: each check's status and resource count are printed and kept in
       build/beset/CELL.json, and tests/test_gds_writers.py::test_tiny_rlimit runs beset_guard2_1 with an
       rlimit of 1 and requires a non-zero exit naming the cell, the stage and the limit. The replica symmetry
       is built (Placer.RepeatsOrMirrorsTheReplicas in tests/unit/test_place.cpp), beset_gdmr_xor2_1 is not.
   * - 8
     - The SET study as first planned needed about 20,000 ngspice runs, far past its share of the CI budget.
     - blocker
     - One ngspice process runs a whole bisection, in log charge to 2 % from the node's C times VDD, on the
       reverse-biased junction only. Each kit cell is benched once and compared by ``[[goal]]``.
     - Bench run counts in the sign-off report. Not built yet.
   * - 9
     - Characterisation with a fixed 20 ns window and one run per grid point takes most of the CI budget.
     - major
     - One deck per input slew holds every load, its window is sized from the slew and the expected delay, and
       only two corners are characterised.
     - Built: ``char`` prints the ngspice CPU time of every cell's characterisation beside the budget of 15 CPU
       minutes in the build stage of ``make test``, and fails past it. tests/test_char.py holds a case just
       under and one just past a budget.
   * - 10
     - Each planted fault builds in a full copy of the project, so one fault re-extracts, re-characterises and
       re-routes everything.
     - major
     - Each fault's build remakes one cell's GDS, and its ``fails`` names that cell's item.
     - Built for the transmission-gate fault, whose build is ``make -o build/cmake/beset -o .venv/.installed
       build/gds/beset_tgf_inv_1.gds``, and for the GDMR fault, whose build remakes only
       build/gds/beset_gdmr_nand2_1.gds with the generator's own search budgets. signoff prints the faults
       stage's time in the CI log. The Metal2 fault is not built yet.
   * - 11
     - One particle can upset both replicas of a GDMR cell. With A = 0, the two inverter replicas of
       beset_gdmr_inv_1 can share a VSS source diffusion when the second copy mirrors the first, which puts their
       output drains under 1 um apart. A strike there pulls both low and the guard gate passes the wrong value,
       while a bench that strikes one node at a time reports both nodes above its range.
     - blocker
     - The placement model keeps matching drains of the two replicas a minimum distance apart. A bench case
       splits one strike's charge between the nearest such pair.
     - Built for beset_gdmr_nand2_1. Matching replica nodes stay 2.12 um apart in each row (tech/template.toml,
       ``[replica]``). Placer.KeepsMatchingReplicaDrainsApart admits a placement at its own least distance and
       refuses it one slot closer, and PlaceReplicaDistance.NearestPairPerRowMatchesTheHandCount checks the
       reported pairs. The bench's split strike runs on the nearest pair of each row, and its figure (40.74 fC at
       tt, 28.89 fC at ss, light load) is a stretch row of signoff/beset.toml, with tests in
       tests/test_set_qcrit.py that include a hand calculation on two capacitors.
   * - 12
     - The critical-charge comparison states no output load, and the load can reverse it. The kit cell's struck
       node carries the load (about 30 fF x 0.6 V = 18 fC at 30 fF), while a GDMR cell's weakest node may be the
       guard gate's output, which does not. A cell that leads with no load can then trail at 30 fF.
     - major
     - ``set/strike.toml`` states the loads, the same for our cell and its kit counterpart, and the goal must hold
       at both the lightest and the heaviest load of the Liberty table.
     - The critical-charge goals at both loads. beset_gdmr_nand2_1's goals pass at both, and the bench strikes
       g and the inverter at the heavy load as at the light one. Its weakest node is g at the light load and Y
       at the heavy one.

Generator findings
------------------

Row 21 is the review's finding on the first generator, run at review on circuits it had not been built for. Rows
G14 and G15 came from the benchmark and from probes while the second generator was built. Rows
G1 to G13 come from one review of the second generator's design (doc/generator.md) against the architecture and
the kit's rule values, by a reviewer who saw only those. Where the design already did what a finding asks, the
row says which part of the document was unclear and how it now reads. Rows G16 onwards came from building the
later changes and from probes of them; G39 came from reading the code. Rows G40 to G53 come from one review of
the change for the GDMR budgets, by a reviewer who saw only the architecture and doc/generator.md. Rows 27 to 31
are the architecture review's findings on commit cd9f81b, and rows G54 onwards come from one review of the change
that answered them, by a reviewer who saw only the architecture, doc/generator.md and the built program.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 21
     - The first generator routed no cell with two stages: an AND2 found no routing at 5 to 9 sites, two NAND2 on
       shared inputs none up to 10 sites, and the GDMR cells none, with checks of up to 125 million resource
       units. Every gate contact sat on one Metal1 track in the channel, and every diffusion contact strip covered
       its whole diffusion, so the channel held one wire at most.
     - blocker
     - Contacts are options: runs of diffusion contacts from either end, gate contacts at three heights, wide or
       narrow and shifted. Metal1 is built from short pieces between vertical lines. The GDMR budgets and a
       placement ranked by routability are the next step.
     - ``make bench-generator`` (doc/generator.md gives the table and its run).
   * - G1
     - The document said a held-on transmission gate gets a split column with a contact per half, which cannot
       fit: two contacts in a 0.745 um channel leave 0.005 um of poly space.
     - minor
     - None in the layout: the two arms leave through the channel to contacts right of the last diffusion, which
       the document now says. It also names VDD as the NMOS gate's rail in our cells.
     - drc and lvs of beset_tgf_inv_1 in ``signoff run``.
   * - G2
     - The document gave the wide gate pad as 0.29 x 0.31 um, which is 0.0899 um2 against a minimum area of
       0.09 um2.
     - minor
     - None in the layout, which rounds the pad's length up on the grid to 0.32 um (0.0928 um2); the document now
       gives that size. Whether an element meets the area is computed from its own rectangle.
     - tests/unit/test_layout.cpp::Routing.InverterMeetsMetal1Rules and Nand2MeetsMetal1Rules, which measure every
       Metal1 island of a routed cell on a raster.
   * - G3
     - A wide gate pad at y = 1.55 or 1.855 um does not hold a Via1 landing at a track crossing, so counting it as
       a hit point would report access that no router finds.
     - major
     - None needed: a pad counts only where it contains the whole landing at a crossing, which the document now
       states.
     - The pin-access table of the block issue, which counts hit points from OpenROAD. Not built yet.
   * - G4
     - "No Metal2 of the cell within one Via1 landing" leaves 0.60 um of free track where a router's Metal2 patch
       at an access point needs about 1.14 um with its spacing, so a counted hit point can be unusable.
     - major
     - Not fixed here: the definition is the architecture's, and the pin-access checker codes it again. Whether
       OpenROAD uses such points is measured on the block.
     - The pin-access table on path10_beset. Not built yet (``block:pin_access_table`` in signoff/pending).
   * - G5
     - A reach bound of 16 steps cannot join gates twelve columns apart with pieces a quarter pitch long, so a
       routable GDMR XOR2 is reported unroutable at every width.
     - major
     - The bound is the number of vertical lines plus the tracks plus four, at least 16. The document says that
       an unroutable answer is one about the model.
     - The benchmark's XOR2 and GDMR XOR2 rows.
   * - G6
     - The document could be read as allowing a Metal1 island of a one-contact strip and a short landing
       (0.073 um2) when the net's large element lies in another island.
     - major
     - None in the model, where a short landing must touch a large element directly. The document now says
       so.
     - tests/unit/test_layout.cpp raster tests on routed cells, and drc in ``signoff run``.
   * - G7
     - Placements are taken in the solver's order and the replicas' symmetry is left in, so four placements can
       be two and their mirrors, and the width steps up past a placement that would route.
     - major
     - In part: placements are now ranked by net span (G16); a placement and its mirror still come one after
       the other, since they sit differently against the Metal2 tracks. Track density and the second replica as
       a repeat or mirror of the first come with the GDMR budgets. The second replica is now a repeat or
       mirror of the first (G41), and matching replica drains are kept 2.12 um apart (G40).
     - Placer.RepeatsOrMirrorsTheReplicas in tests/unit/test_place.cpp, and ``budget:gdmr_solve`` in
       signoff/pending.
   * - G8
     - An improvement of the objective left undecided at its limit is kept as a routing, against the
       architecture's rule that a spent limit fails; an undecided placement check was not caught at all and
       ended the program without a report.
     - major
     - The first check at a layout asks for a hit point on every pin and must be decided; only later
       improvements may stay undecided, and they are listed in the report's ``undecided_steps``. An undecided
       placement check now stops the cell with a report (exit 3). The document states the exit codes. A cell
       with an undecided improvement needs an ``objective:CELL`` row in signoff/pending (G36).
     - The report of every cell and the ``objective`` stage of ``make test`` (G36). Neither library cell lists
       an undecided improvement since G37.
   * - G9
     - The architecture's budgets (GDMR NAND2 in 60 s and 1.5 GB, GDMR XOR2 in 5 minutes and 3 GB, parallel
       solves bounded by memory) are not enforced, and the default limits were not measured on the largest
       cell.
     - major
     - In part. The layouts are ranked before routing, the first routed layout gets the whole objective search
       and the others are compared with it within a budget, replicas repeat or mirror, and an inner net's wire
       keeps a window (doc/generator.md). The GDMR INV and GDMR NAND2 now route at 8 and 10 sites in 52.9 s and
       45.6 s, each pinned to one core, at most 434 MB, and ``make`` runs at most SOLVE_JOBS solves at once,
       from the memory available. The limits are set from the benchmark's counts. The GDMR XOR2 still finds no
       routing (G47).
     - ``budget:gdmr_solve`` in signoff/pending, the benchmark table, and tests/test_make.py.
   * - G10
     - A PMOS wider than the kit's (1.5 um) next to an NMOS-only column leaves no gate-contact height, or a
       contact beside its diffusion.
     - minor
     - The heights are taken from the highest NMOS and lowest PMOS diffusion of the whole cell, and a cell with
       no legal height stops with a message. The document says so.
     - tests/unit/test_layout.cpp::Layout.GateHeightsAreTheExtremesOfTheChannel (at the rule, and one grid step
       past it).
   * - G11
     - The cell's edges were not stated, so a landing or Metal2 on an edge track could short to a flipped
       neighbour.
     - minor
     - None in the layout: Metal2 tracks and landings lie strictly inside the cell, and Metal1 and poly keep half
       their spacing from the edge. The document now states the edges.
     - abutment in ``signoff run``.
   * - G12
     - Diffusions share only between equal widths, and the lower bound does not count the breaks that unequal
       widths force.
     - minor
     - Not fixed: every cell and benchmark circuit uses equal widths per row. A cell with unequal widths would
       start its search one or more columns too narrow, which costs time, not correctness.
     - None yet.
   * - G13
     - The document gave 0.285 um where the gap from a one-contact NMOS strip to a piece on the next track is
       0.235 um, did not say along which axis the narrow pad's endcap lies, and said the wide pad sits on a
       neighbouring slot without saying that the contact moves with it.
     - minor
     - The document now gives 0.235 um, the endcap along y, and the contact and poly moving with the pad. GDS
       dates are fixed in both writers.
     - tests/test_gds_writers.py::test_determinism compares the bytes of two runs.

Findings while building the second generator
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G14
     - Our twelve-transistor XOR2 finds no routing: every layout tried at 9 sites is unroutable in the model and a
       first check at 10 sites stays undecided at 200 and at 600 million resource units. Probes with the checks on
       z3's SAT solver found it unsat at wider layouts too, and a ten-transistor transmission-gate XOR2 unsat at
       every layout tried from 8 to 11 sites; that check turns sat only when no gate column has to carry a
       contact, and stays unsat with any one column, or any two inner columns, freed of it.
     - major
     - In part. Placements are ranked by span (G16), routing runs on the SAT core, and poly straps join
       neighbouring columns of one net; none of these made an XOR2 route alone. Putting a routing of three nets of
       a NOR2 into AOI21 XOR2 to the model as assumptions found the missing exception for pieces of one net
       within the spacing (G33). With it, our XOR2 is now that circuit (beset_xor2_aoi), and it routes at
       8 sites, the kit's width. The twelve-transistor XOR2 stays in the benchmark and is undecided at 9 sites.
     - ``make bench-generator`` (the bench_xor2 and bench_xor2_aoi rows) and the probes in doc/generator.md
       (Known limits).
   * - G15
     - beset_guard2_1's output lost hit points (9 to 3 or 4) while its inputs gained (1 to 3 or 4); the build on
       the SAT core with the poly straps gives A 3, B 4, Y 3, and the floors A 2, B 2, Y 9 are still unsat at every
       layout at 4 sites (sat at 5). The objective
       takes the weakest pin first, and a routing with at least 2 on each input and 9 on Y is unsat at every
       layout tried at 4 sites, so the objective's order and a rule that no pin may lose hit points cannot both
       hold.
     - minor
     - None: the architecture's objective is kept, and the loss is listed.
     - ``generator:guard2_hit_points`` in signoff/pending.
   * - G16
     - Placements came in the solver's order. For four inverters in a chain at 5 columns the first had a span of
       17 half columns, one net crossing almost the whole cell, where the least is 9.
     - major
     - The placer ranks placements by the sum of their nets' spans, least first, with the least found by plain
       checks on a bound; every placement, its mirror image included, is still given once.
     - tests/unit/test_place.cpp: the span of a placement against a hand calculation, the order in both
       device orders, no placement twice, and garbled placements refused.
   * - G17
     - One layout got different routings depending on its placement's rank: the routing model's variable names
       held the stage name, and z3's search follows the names where a step limit cuts it short. beset_guard2_1 has
       the same two placements either way, and gave A 3, B 3, Y 4 with them in the solver's order but A 2, B 2,
       Y 5 once they were ranked.
     - minor
     - The names leave out the stage; each layout has its own z3 context, so they do not clash.
     - tests/unit/test_layout.cpp::OneLayoutOneRoutingWhateverItsStage, which fails with the earlier names.
   * - G18
     - A review of the ranked placer, made after it was written, from the architecture and this page alone:
       every bound check on the span ran under the check limit, and an undecided one stopped the cell. So a
       ranking, which no claim rests on, could stop a cell that had a routing in hand, and the bound checks
       are proofs of the hard direction that the width search is built to avoid.
     - major
     - Bound checks run under the step limit, and an undecided one ends that bisection with the least span
       found. Only the unbounded check, under the check limit as before, can stop the cell or say that no
       placement is left.
     - tests/unit/test_place.cpp::AnUndecidedBoundEndsTheRankingNotTheCell (every bound check starved, the
       same placements given).
   * - G19
     - The same review: the document said a placement and its mirror image are both given, but a cell with a
       tie column has no mirror in the model (the tie takes the last column).
     - minor
     - Wording: a mirror is given only where it is a placement of the model. The placer never builds
       mirrors; it only finds them.
     - doc/generator.md (Placement).
   * - G20
     - The same review: the span is the sum over column gaps of the nets that cross each gap, so a placement
       with four nets through one gap (crossings 0, 1, 4, 4, 1, 0, sum 10) ranks ahead of one with at most two
       (1, 2, 2, 2, 2, 2, sum 11). With four placements a column count, two of them mirrors, one defect shared
       by the least-span placements can fail the whole column count. The architecture names track density
       beside span.
     - major
     - None yet. A second key, the peak crossing count, and a slot kept for a placement outside the least
       span are the candidates; they come with the GDMR budgets.
     - ``budget:gdmr_solve`` in signoff/pending.
   * - G21
     - The same review: least span pulls the GDMR replicas' output drains next to the guard gate's columns,
       which is what the drain-distance rule is to forbid.
     - major
     - The placement model keeps matching source and drain nodes of the two replicas at least
       ``[replica] drain_distance`` apart in each row (2.12 um, 9 slots), so the ranking can no longer pull them
       together. beset_gdmr_nand2_1 is the first cell placed with it.
     - Placer.KeepsMatchingReplicaDrainsApart and the PlaceReplicaDistance tests in tests/unit/test_place.cpp.
   * - G22
     - The same review: the cost of the ranking was not stated, the bench table does not split placement from
       routing, and it was not said whether the span integers made the unbounded placement check harder (the
       GDMR XOR2's first placement check is undecided at 200,000,000 units, after 10 to 13 s where it took
       95.6 s before the ranking).
     - minor
     - In part: doc/generator.md gives the checks and their units for one circuit, every check is in the
       report, the bound checks have the step limit, and the placement checks of the column count under way
       count against ``--search-rlimit`` (before, they joined its sum only when the column count ended). The
       bench split is not built.
     - ``budget:gdmr_solve`` in signoff/pending.

   * - G23
     - A review of the poly straps and the SAT core, from the architecture and this page alone: poly joined Metal1
       islands in the connectivity model. A pin on two strapped columns could be a pad with a hit point of its own
       that meets the rest of the pin only through two contacts and the strap, and a net on two strapped columns
       could join its PMOS and NMOS drains the same way, its current then running through poly.
     - blocker
     - Connectivity in two layers. Metal elements reach a metal root (the first contact group, or one drawn gate
       contact that the solver picks for a net of gates only), and each gate column reaches a drawn contact
       through poly. The split check after a sat answer follows metal only.
     - tests/unit/test_layout.cpp::TwoContactsJoinedOnlyThroughPolyAreNoRouting, which is sat with poly in the
       metal reach (run on a copy with that change) and unsat now; PolyJoinsNoMetal.
   * - G24
     - The same review: the rule added with the straps, that a narrow gate pad must touch Metal1 meeting the minimum
       area directly, forbade ordinary routes, such as a pad joined by a short track piece to a vertical piece.
     - major
     - The rule is gone. With G23 every island reaches its net in metal again, so the per-net area argument holds.
     - The Metal1 raster tests in tests/unit/test_layout.cpp (island area) and the kit's DRC in ``signoff run``.
   * - G25
     - The same review: a pad shifted 0.115 um at a 0.48 um pitch would break the poly spacing, and a strap's
       carried stem could leave a notch with a pad of its other column that overlaps the bar.
     - minor
     - The column pitch is 0.51 um (the page said 0.48 in Known limits, now corrected), so a 0.115 um shift keeps
       the 0.18 um spacing exactly. The notch rule is now judged for each piece of the strap (bar and carried
       stems) against the contact's poly, not for the strap as a whole.
     - tests/unit/test_layout.cpp::ShiftedNarrowPadKeepsPolySpacing. The per-piece notch rule has no test of its
       own; the kit's DRC ran on the benchmark cells with straps (doc/generator.md, Benchmark).
   * - G26
     - The same review: one ``--rlimit`` now governs checks on two cores whose resource units differ, and the
       search budget and the benchmark add them together.
     - major
     - In part: each check in the report names its core, and the benchmark keeps placement (SMT) and routing (SAT)
       units apart. Separate limits per core, set from measured counts, are left to the GDMR budgets.
     - tests/test_bench_generator.py (units kept apart in both orders, a missing or unknown core refused);
       ``budget:gdmr_solve`` in signoff/pending.
   * - G27
     - The same review: the page held a placeholder and a benchmark table from before both changes.
     - major
     - The benchmark was run again on the sources of this change, and the page names that run.
     - doc/generator.md (Benchmark).
   * - G28
     - The same review: the page dismissed straps below the NMOS diffusion with arithmetic that only holds for a
       run under another column; between the two stems that a bar joins there is room.
     - major
     - Bars below the NMOS and above the PMOS diffusion are offered for neighbouring columns that both reach
       there, at the GatPoly-to-Activ spacing (Gat.d) from the diffusion.
     - tests/unit/test_layout.cpp::StrapsJoinNeighbouringColumnsOfOneNetOnly.
   * - G29
     - The same review: the notch rule compares whole rectangles, so a pad shifted away from the strap's side,
       with the bar on the other side of the stem, is refused though the two leave no notch.
     - minor
     - None: the rule errs on the safe side, and no cell was seen to need that pair.
     - None.
   * - G30
     - The same review: the reach bound was not stated for paths through poly, nor which layers the split check
       follows.
     - minor
     - Poly has its own reach, two steps a column; the metal reach and its bound are as before, and the split
       check follows metal only.
     - doc/generator.md (Routing).
   * - G31
     - The same review: a strap between two columns that both hold a contact costs nothing in the model, so poly
       and input capacitance are added for nothing.
     - minor
     - A strap is drawn only where one of its columns has no contact of its own.
     - tests/unit/test_layout.cpp::AColumnWithoutContactIsJoinedByAStrap (the strap used where a column has no
       contact option).
   * - G32
     - The same review: "strap" named both the poly straps and the Metal1 tie straps, neighbours were not defined,
       and the bar width was not stated for unequal gate lengths.
     - minor
     - Wording: poly straps and tie straps; neighbours may have an empty column between them; the generator
       refuses a cell with more than one gate length.
     - doc/generator.md (Layout options).
   * - G33
     - Probing the XOR2 found that two pieces of one net closer than the Metal1 spacing were never both drawn, even
       where a third piece joined both and covered the space between. A wire along a track that turned onto a
       vertical line could not run more than one piece past the turn (its second piece lies 0.095 um from the
       line), so many routings were missing from the model.
     - blocker
     - Such a pair may be drawn where a joining piece of the net covers the space between them.
     - tests/unit/test_route.cpp::GapBetween (the space at a turn and a piece one grid step short of it, two
       parallel lines that a track piece does not close, the corner box in both orders), and the kit's DRC in
       ``signoff run`` on both cells.
   * - G34
     - A benchmark cell at the leftmost origin had its PMOS diffusion 0.175 um from the pSD edge, which the kit's DRC
       flags as pSD.c (0.18 um) when the cell is checked alone. The left extent counted the Activ spacing and the
       poly, not the implant enclosures.
     - major
     - The left and right extents hold the pSD and NWell enclosures less their overhangs past the edge.
     - tests/unit/test_layout.cpp::PmosDiffusionKeepsThePsdEnclosureAtBothEdges (at the rule, one grid step
       closer breaks it).
   * - G35
     - After the routing changed, ``signoff run``'s arcs check failed for beset_guard2_1's enable arcs (A to Y
       falling from A = 0, B = 1: 70.9 ps in our table against 66.1 ps at slew 174 ps and 1 fF). Our bench pulled
       the floating output to the other rail from a state it had never been driven in, and left it floating for
       1 ns before the edge, so the inner stack node started elsewhere than in the check's own sequence.
     - major
     - Before an enable edge the pin is first held at its level after the edge, so the output and the stack nodes
       are driven, then returns; the pull follows, and the gap before the edge is 0.2 ns.
     - The arcs check in ``signoff run``; tests/test_char.py for the timeline.
   * - G36
     - signoff/pending named neither library cell though both keep improvements of the objective left undecided
       (beset_guard2_1: min_pin_hits>=4 and total_hits>=11; beset_tgf_inv_1: min_pin_hits>=5 and
       total_hits>=11), so their hit points stood as if they were the most. Row 22 of the architecture's review
       asks for such a row.
     - major
     - A row per cell, ``objective:CELL``, until every step of its chosen layout is decided. No check tied the
       rows to the reports until the ``objective`` stage of ``make test`` (tools/check_objective_rows.py), which
       fails where a report lists a step that no row names, where a row is left for a cell with none, and on a
       missing or unreadable report. Both rows went when G37 decided every step.
     - tests/test_objective_rows.py and the ``objective`` stage of ``make test``.
   * - G37
     - The reach encoding's bound was one number for every element of a net (18 steps for beset_guard2_1), with a
       variable at every step, and the proofs that an objective step could not be met took most of each build.
       beset_guard2_1 took 67 s and beset_tgf_inv_1 61 s, both over the architecture's 60 s for a cell, and each
       left two steps undecided at the step limit of 20,000,000 units.
     - major
     - Each element's reach runs from its fewest steps from any possible root to its most plus a detour of 4,
       chosen by probes on the first layout of both cells (doc/generator.md, Routing). The step limit equals
       the check limit, 100,000,000. Both cells now decide every step, beset_guard2_1 in 25.7 s (A 3, B 3, Y 5)
       and beset_tgf_inv_1 in 10.6 s (A 4, Y 6), and every benchmark circuit that routed keeps its width. The
       gate columns' reach in poly uses the same bounded encoding with no detour, in place of a second one.
     - ReachBands and BandedReach in tests/unit/test_route.cpp, the ``objective`` stage of ``make test``, and
       the cells' reports.
   * - G38
     - The detour bound takes routings out of the model. Two gate pads of three inverters joined round the
       output need a detour of 7 and are refused at 4. With beset_guard2_1, Y >= 9 with A and B >= 2 is now
       unsat at the four placements tried at 5 sites, where the previous model found it sat. The
       twelve-transistor XOR2 is unroutable in this model at every layout tried from 9 to 12 sites, which may
       be the bound's doing.
     - minor
     - None yet: a larger detour costs more than the cell budget allows (64.7 s for beset_guard2_1 at 6). The
       bound is an option (``--detour``), and doc/generator.md states what it takes out.
     - Routing.TheDefaultDetourRefusesALongWayRound in tests/unit/test_layout.cpp, and
       ``generator:guard2_hit_points`` in signoff/pending.
   * - G39
     - A connectivity cut spared a net's first piece found, not the piece that holds the net's root, so a stray
       piece that came first would have put the cut on the piece joined to the root, which a connected routing
       breaks. Found by reading the code; the reach encoding lets no split net through, so no run reached it.
     - minor
     - Every piece that does not hold the root gets the cut.
     - No test: the cut is reached only when the reach encoding lets a split net through, and no run has
       shown one.
   * - G40
     - Placed by span with the repeat or mirror rule, a GDMR cell's two replica output drains can face each
       other across one diffusion break or a mirror axis, before any rule keeps them apart, while the plan's
       picture is the replica placed twice at the drain distance.
     - major
     - The rule came with beset_gdmr_nand2_1. The distance, 2.12 um, is chosen with the split-strike case of
       the critical-charge bench and stated in tech/template.toml with its reason. It rests on an assumed
       sharing length of 0.5 um, not on a measurement of this process.
     - Placer.KeepsMatchingReplicaDrainsApart in tests/unit/test_place.cpp, the split-strike tests in
       tests/test_set_qcrit.py, and the qcrit_beset_gdmr_nand2_1 bench of ``signoff run``.
   * - G41
     - The repeat or mirror rule removes more than symmetric solutions (the GDMR INV has 40 placements at 6
       columns where it had 48), so it can lose the only routable or the narrowest placement, and nothing in
       the report said which pairs were found or how they were placed.
     - major
     - The report lists each pair and whether the chosen placement repeats or mirrors it (``replicas``). The
       offset is a free integer, so either copy may come first, and doc/generator.md says the rule is a
       restriction. The benchmark now fails a circuit that comes out wider than bench.toml's ``width`` or does
       not route; every benchmark circuit with a pair kept its width in the run of this change.
     - The width check of ``make bench-generator`` (tests/test_bench_generator.py), and
       Placer.RepeatsOrMirrorsTheReplicas in tests/unit/test_place.cpp.
   * - G42
     - The limit of two unroutable layouts a column count counted layouts, and the ranking put one placement's
       two origins next to each other, so a column count could give up after one placement. A probe run of the
       GDMR XOR2 did exactly that at every column count.
     - major
     - The ranking puts the first origin of every placement before the second origin of any, so the two
       layouts are two placements. The limit can still cost a width where only a third layout routes; the
       report counts the layouts left (``untried``).
     - RankLayouts.EveryPlacementsFirstOriginBeforeAnySecond in tests/unit/test_search.cpp.
   * - G43
     - The default limits were not set from counts of the largest cell, the new options (comparison budget,
       window, unroutable limit) had no measured basis in the limits table, and the placement's bound checks
       share the routing's step limit although the two cores' units differ.
     - major
     - The limits table in doc/generator.md lists every limit and option with the largest count of the
       benchmark run and its headroom, and says which core each count is from. No GDMR XOR2 routes yet, so no
       count of it sets a limit (``budget:gdmr_solve``). The bound checks keep the step limit: an undecided one
       only stops the ranking, and the table gives their largest decided count.
     - The benchmark table and the limits table; ``budget:gdmr_solve`` in signoff/pending.
   * - G44
     - The placer's ranking stop held for one column count, so a cell whose bound checks are hard paid one
       undecided check of 100,000,000 units at every count (at 17, 18 and 19 columns in a benchmark run of the
       GDMR XOR2 of our XOR2 before this fix).
     - minor
     - Once a bound check is left undecided, the later column counts' placers start with the ranking off.
     - Placer.AsksNoBoundAfterOneIsLeftUndecided and Placer.AStoppedRankingAsksNoBound in
       tests/unit/test_place.cpp.
   * - G45
     - A comparison left for the budget was counted together with a layout skipped for being wider, so the
       report could not say whether a better routing may have been missed, and such a cell leaves no row in
       signoff/pending.
     - major
     - The two are counted apart (``not_compared`` and ``wider``), and the benchmark table prints what came of
       every layout at the chosen width. No pending row: the search never drew every placement of a width (four
       of many), so a layout left uncompared is of the same kind as a placement never drawn, and the objective
       is claimed the most at the chosen layout only, as doc/generator.md says. An undecided step of the chosen
       layout still needs its row.
     - The report's width records and the benchmark's "layouts at the chosen width" column
       (tests/test_bench_generator.py).
   * - G46
     - The time and memory budgets were not measured as the plan states them (one core, default limits), the
       report held no peak memory, and how ``make`` bounds its solves by memory was not described.
     - major
     - The report records the generator's peak resident memory (``peak_memory_kb``). The GDMR INV and GDMR
       NAND2 were timed pinned to one core each, at the default limits (doc/generator.md, Benchmark). ``make``
       runs the cells' solves with at most SOLVE_JOBS at once, the memory available divided by 3000 MB, and the
       README and doc/generator.md say so. The generator itself enforces no time or memory bound, by design:
       every limit is a count.
     - tests/test_make.py (the number of solves at once from a given meminfo, and the failures without one);
       ``budget:gdmr_solve`` while a target is not met.
   * - G47
     - The change showed no path to the GDMR XOR2 target: the benchmark had no GDMR cell of our XOR2, and its
       flat placement spent its limits on undecided checks.
     - major
     - bench_gdmr_xor2_aoi is in the benchmark, and the replica rule and the ranking stop cut its placement
       cost. It still finds no routing within four columns above its bound (Benchmark); a replica solved once and
       placed twice, with only the nets between the parts routed, is the next step.
     - ``budget:gdmr_solve`` in signoff/pending, and the benchmark's row.
   * - G48
     - The placer draws its four placements by span alone, so track density only reorders them, and a placement
       of lower density and slightly larger span is never drawn.
     - minor
     - None: drawing by density would need a second bound in the placement model, and the runs of this change
       show no case where that placement was needed. doc/generator.md states it.
     - No test.
   * - G49
     - The inner-net window's case rests on one layout of each of two cells, and on the GDMR INV's layout it made
       the solve dearer (125 million units at 480 nm against 102 million without it). It is a restriction of the
       model, like the detour.
     - minor
     - doc/generator.md gives both probes as they came out, says which elements the window holds (Metal1 pieces,
       landings and Metal2; vias follow their landings), and records the window in the report. The benchmark's
       width check would catch a circuit that the window makes wider.
     - Routing.AnInnerNetStaysWithinItsWindow in tests/unit/test_layout.cpp.
   * - G50
     - The no-route message read "1 layout of 1 placement routed (0 routed, ...)" and "further origins not
       tried" without a reason.
     - minor
     - It now reads "1 layout of 1 placement tried: 0 routed, 1 unroutable, 0 undecided, other origins on the
       grid not tried", and doc/generator.md explains the origins.
     - tests/test_generator_search.py and SearchSummary in tests/unit/test_search.cpp.
   * - G51
     - doc/generator.md gave two accounts of a later layout's undecided first check, and described a narrower
       layout after a routing, which the ranking never brings up.
     - minor
     - One rule: a later layout's first check is the comparison's ``beats`` check, and an undecided one, at the
       budget or the step limit, counts the layout as not compared. The document says that narrower layouts come
       first.
     - The report's ``not_compared``; no separate test.
   * - G52
     - Claims in doc/generator.md rested on runs of other builds (the GDMR INV's first layout, "the first or
       second layout routes").
     - minor
     - The claims now quote the reports of the benchmark run of this change and name their layouts.
     - The benchmark table.
   * - G53
     - Nothing failed when a cell came out wider.
     - minor
     - ``make bench-generator`` fails a circuit that is wider than bench.toml's ``width`` or does not route. For
       the library cells, signoff's rebuilt check compares the committed LEF (with its SIZE) with the built one.
     - tests/test_bench_generator.py, and the rebuilt check of ``signoff run``.
   * - 27
     - Our XOR2 routed at 8 sites, but a copy with one series stack written the other way found no routing from 8
       to 12 sites. The search tried two layouts of the first four placements in span order at each column count,
       and the span does not say which placement routes.
     - blocker
     - Placements are ranked and drawn by gate islands first, then span, and the layouts by slots near a Metal2
       track; crossing constraints let the routing model decide first checks at a fraction of the units, and a
       screen proves most unroutable layouts cheaply. The copy now routes at 8 sites at its first layout.
     - The benchmark's reordered rows (``_rs`` and ``_rl``, written by tools/reorder_circuit.py), which fail the
       run when a copy comes out two or more sites wider; tests/test_reorder_circuit.py.
   * - 28
     - A guard gate and a NAND2 with every device line repeated found no routing at sg13g2_nand2_2's 6 sites.
       Exchanging two identical devices gave the same layout up to 16 times, and the leftmost origin, where no
       slot can take a via, was tried first for every placement.
     - blocker
     - Interchangeable devices and repeated calls are placed once; five origins spread over the range, ranked by
       slots near a track. Both now route at 6 sites.
     - The benchmark's rows bench_guard_x2 and bench_nand2_x2 with their target of 6 sites;
       tests/unit/test_place.cpp (each layout of the doubled guard gate comes once).
   * - 29
     - A 12-device mirror majority gate with its output inverter found no routing at 8 to 12 sites.
     - blocker
     - Not fixed. It does not route within the search's counts; with 64 placements and 200 layouts a column count
       it routed at 9 sites at the 45th placement in span order (433 s). The gap stays in signoff/pending.
     - The benchmark's row bench_maj3 with its target of 10 sites, and ``budget:bench_14_devices`` in
       signoff/pending.
   * - 30
     - Each library cell left one comparison undecided when the shared budget ran out, and beset_tgf_inv_1's 5-site
       width was tried at one origin, while the objective stage passed.
     - major
     - Library cells are built with comparisons and objective steps run to the end, so neither report holds an
       undecided check; beset_tgf_inv_1 now routes at 5 sites. The objective stage fails on an open end (a layout
       undecided, not compared or untried, a placement not drawn, an origin not tried) at or below the chosen
       width that the cell's ``objective:CELL`` row does not name; both cells' rows name the origins not tried.
     - tests/test_objective_rows.py and the ``objective`` stage of ``make test``.
   * - 31
     - A GDMR NOR2 of kit-sized parts took 130 s on one core, and a GDMR NAND2 written apart from the benchmark's
       routed with 1 hit point on its weakest pin where the benchmark's had 3.
     - major
     - The search's counts bound it: 16 layouts a column count, probe and screen caps on first checks, a shared
       objective budget. The benchmark's GDMR rows and their reordered copies are timed; see the benchmark table
       for the weakest pins.
     - The benchmark's GDMR rows, its "Budgets missed" list, and ``budget:bench_14_devices``.
   * - G54
     - The voter (a mirror majority gate and inverter, 12 devices) finds no routing from 8 to 12 sites at the
       defaults, in 9 to 10 minutes. Gate islands come first in the ranking, so the 16 layouts of a column count go
       to the placements with the fewest islands, and the routable ones (5 islands where the least is 4) are not
       drawn. With 64 placements and 64 layouts it routes at 9 sites.
     - blocker
     - Not fixed. Mixing island classes or spreading the layouts over more placements was not tried. The gap stays
       listed with row 29.
     - The benchmark's bench_maj3 rows and ``budget:bench_14_devices`` in signoff/pending.
   * - G55
     - A search budget that ran out with a routing in hand left the remaining layouts uncounted, so a report showed
       no open end (3 of beset_guard2_1's 10 layouts tried, nothing not compared). A layout shown unroutable by the
       screen never reached the budget check at all.
     - major
     - Every layout left when the budget runs out is counted: not compared where a routing is in hand and it is as
       wide, untried where none is, wider otherwise. The report says ``budget_spent``. The budget is checked after
       screened layouts too. The benchmark rows of this page were run before the second part, so a search budget
       there could be overrun by a few screens.
     - tests/test_generator_search.py (the two search-budget cases).
   * - G56
     - The probe's cap of 25 million units passes over routable layouts whose first check needs more. In a review
       run two NAND2 calls and a pass pair routed at 8 sites with their subcircuit's ``*.PININFO`` and at 9
       without, where the first layout at 8 sites routes at 45.6 million. Undecided layouts are never tried again.
     - major
     - Not fixed. The cap is set from the enumeration (78 % of sat checks decided at 20 million); an undecided
       layout is an open end of the report (``undecided@S``), so a library cell with one needs its pending row.
       Retrying the best undecided layouts before the next column count was not tried.
     - The objective stage, which requires ``undecided@S`` to be named.
   * - G57
     - Counts do not bound time: the voter at the defaults ran 9 min 20 s, and its placer's rank bisection alone spent
       1.77 billion units in 130 bound checks.
     - major
     - Not fixed. The benchmark runs with a search budget of 2,000,000,000 units; the cells that run long are listed
       in ``budget:bench_14_devices``. A shared budget for the bound checks of a column count was not tried.
     - The benchmark's "Budgets missed" list.
   * - G58
     - The library's budgets neither finish nor decide everything for a larger cell: a GDMR NAND2 at those budgets
       took 6 min 37 s with two steps undecided, and comparisons ignore ``--layouts-per-columns``.
     - major
     - doc/generator.md (Search and report) says that the library's budgets suit the two cells of today and must be
       set per cell before a GDMR cell joins the library. Both library cells decide every step and comparison.
     - The library cells' reports (no check of status unknown) and the objective stage.
   * - G59
     - Two calls of one subcircuit on the same nets gave each layout twice where the subcircuit lists a device
       with an identical partner first: the call's ordering device was one that an identical pair already ordered,
       so it ordered nothing more.
     - major
     - The calls are ordered by their first device that no identical pair orders. Flat repeats with separate inner
       nodes are not recognised as repeats; not fixed.
     - tests/unit/test_place.cpp (``GivesRepeatedCallsOnce`` fails with the old rule).
   * - G60
     - The report's ``placements_tried`` counts placements drawn and ``origins_tried`` layouts tried, so a message
       reads "16 layouts of 16 placements tried" where 4 placements were tried.
     - minor
     - Not changed: the names are read by the benchmark and the objective stage. doc/generator.md (Search and report)
       says what each counts.
     - No test.
   * - G61
     - doc/generator.md gave no figures for what the comparisons' budget costs a library cell at the defaults.
     - minor
     - The page now gives beset_guard2_1 at the defaults (weakest 3, total 10) and at the library's budgets
       (weakest 3, total 13).
     - doc/generator.md.
   * - G62
     - Hit points and decided steps follow the written order even where the width does not (bench_guard_x2 draws
       1 Metal2 segment, its line-reversed copy 5).
     - minor
     - Not fixed. The requirement is on width, within a site, and the benchmark's copies meet it; the page states
       the spread of weakest pins over the copies.
     - The benchmark's reordered rows.
   * - G63
     - The replica rule restricts the placement model (the GDMR INV has 40 placements at 6 columns where it had 48),
       but no open end names it, so a narrower width reads as decided.
     - minor
     - Not fixed. It belongs with the GDMR cells of a later change, where a width below the chosen one must be
       decided or named; no library cell has a replica pair yet.
     - None yet.
   * - G64
     - The limits table listed ``--unroutable-per-columns``, which the program refuses, and did not say that a
       screen limit of 0 turns the screen off.
     - minor
     - The table was redone from this page's counts, and the screen's paragraph says what 0 does.
     - doc/generator.md.
   * - G65
     - A pin that no device touches was found only after placement, and ended with the undecided exit code.
     - minor
     - It is refused before placement, with exit 1.
     - tests/test_generator_search.py.
   * - G66
     - ``ng`` was read but not drawn: an inverter with ``w=0.74u ng=2`` came out as one gate over 0.74 um, against
       a CDL with two fingers.
     - major
     - A device with ng other than 1 is refused; fingers are written as repeated device lines, which the placer
       puts in order (G59).
     - tests/test_generator_search.py.
   * - G67
     - A device with the other row's rail on a terminal (the feedback devices of beset_stbuf_1's Schmitt trigger)
       gets a strip that runs across the far row to that rail. The routing model compared nets only for elements
       on routed nets, so a VSS strip and a VDD strip in one column met unchecked, and the first build of
       beset_stbuf_1 joined VDD and VSS. signoff's extraction refused it. Such a strip is also a Metal1 wall from
       the far row to the rail, which nothing can cross, so a layout with it inside the cell rarely routes.
     - critical
     - The routing model forbids two elements on no routed net and of different nets to meet. The placement model
       puts such a slot at an edge of the cell and keeps any other net out of the slot it passes in the far row.
     - Routing.StripsOfTheTwoRailsNeverMeet in tests/unit/test_layout.cpp, Placer.KeepsARailStripOffTheOtherRowsNets
       in tests/unit/test_place.cpp, and lvs of beset_stbuf_1 in ``signoff run``.


Findings while building the characteriser
-----------------------------------------

These came up while ``char/`` was written and first run against ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The guard gate's enable delay at a light load depends on how long its output floated before the edge,
       because the inner stack node joined to the output keeps drifting. The first Liberty let it float 0.5 ns
       and gave 29.7 ps at tt, slew 1.263 ns and 1 fF, where the sign-off's trial measured 32.6 ps.
     - major
     - The output floats for 2.5 ns before every enable edge, about as long as the sign-off's trials. A longer
       float still gives a few ps more at that point (36.2 ps after 11 ns), which doc/characterisation.md
       states.
     - The arcs check of ``signoff run`` at tt and ss.
   * - C2
     - Edge times written with seven digits in the sources moved the next edge a few fs before the end of the
       window, so the leakage subtracted from one edge's energy was a switching current, and one entry of
       beset_tgf_inv_1's fall energy came out as -1.24 fJ instead of +1.46 fJ.
     - major
     - Edge times lie on a 1 fs grid and are written with ten digits, and each window ends 20 ps before the next
       edge starts.
     - The second-simulation energy cases in tests/test_char_second.py and the timeline case in
       tests/test_char.py.
   * - C3
     - Pattern rules that copied built views into views/ let ``make`` refresh a committed CDL on its own
       whenever a later step needed it, so the rebuilt check would compare a file with its own copy.
     - major
     - Views are copied only by ``make views``, an explicit recipe with no pattern rule behind it.
     - tests/test_make.py, which requires that ``make -n all`` writes nothing under views/.
   * - C4
     - The generator could tie a transmission gate's NMOS gate only to VDD, so the planted fault (that gate on
       VSS) did not build, and signoff counts a failed build as no catch.
     - minor
     - The NMOS arm of a tied column takes its gate's rail and is strapped to it on Metal1. Both clean cells'
       GDS stayed byte for byte the same.
     - The ``tgate_nmos_gate_low`` fault in ``signoff run``, whose build must route the faulted cell.
   * - C5
     - The first Liberty gave the guard gate's three-state arcs the sense of the data (negative_unate), while a
       three-state arc's sense is that of the edge that enables or disables the output, and A does both on
       either edge.
     - minor
     - Three-state arcs take the sense of the enabling or disabling edge, here non_unate.
     - The liberty check of ``signoff run`` (senses and completeness) and tests/test_char.py.
   * - C6
     - The disable delay ended where the current holding the output fell below a tenth, but at fast slews the
       input's coupling through the gate capacitance kept that current up for the whole ramp. beset_guard2_1's
       disable from A read 80.5 ps at a slew of 96.6 ps and 40.7 ps at 174 ps, so the table was not monotonic.
     - major
     - A second copy holds its output exactly at the driven rail, where the stack carries no current, and its
       current (the coupling alone) is subtracted before the threshold is applied. The same entry now reads 14.8 ps.
     - tests/test_char_second.py::test_guard_disable_delay, a second ngspice deck with the same definition.

Rows 13 to 17 and 19 are the findings of that number in the Design review of the BESET architecture (section
Later findings), on the SET study. Rows S1 to S4 came from building the benches and resizing the two cells, and
rows S5 to S8 from building beset_gdmr_nand2_1.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - A strike whose polarity follows the held level misses inner stack nodes. In beset_guard2_1 at A = B = 0 the
       NMOS stack node floats below VSS, and current driven into it never moves Y.
     - major
     - set.qcrit strikes every source or drain node with the polarity of each diffusion on it, both ways where
       it has both.
     - The critical-charge bench in ``signoff run``, whose table holds the n-diffusion case on the NMOS stack
       node of beset_guard2_1 at A = B = 0, and tests/test_set_qcrit.py.
   * - 14
     - Both cells were softer than their kit counterparts. On our bench with the old layouts, beset_tgf_inv_1
       reached 0.65 to 0.95 of sg13g2_inv_1's charge and beset_guard2_1 0.73 to 0.98 of sg13g2_nand2_1's.
     - blocker
     - Both cells were resized on the bench (doc/set_study.md, Sizing) and now exceed the kit cells by 3.3 to
       58 % at tt and ss and both loads.
     - The eight critical-charge goals in signoff/beset.toml.
   * - 15
     - A sanity case that compares a restored node's charge with C times VDD lets a factor of 2 pass.
     - major
     - The sanity case is a node held by a capacitor alone, whose charge must be C times the swing to VDD/2
       within 20 %, and a wrong-polarity strike on a rail-held node, which must not upset it.
     - tests/test_set_qcrit.py (63.3 fC against a hand calculation of 60.6 fC, and one run above the range).
   * - 16
     - An ``alter`` before ``reset`` is lost, so every bisection step reruns the first charge.
     - major
     - Every step is ``reset``, then ``alter``, then ``tran``.
     - tests/test_set_qcrit.py, where 0.45 and 0.9 fC on a 10 fF node swing 37 and 73 mV.
   * - 17
     - At the heavy load a cell whose output stage matches the kit's lands inside a 2 % bisection step of it, so
       the goal cannot order them.
     - major
     - The cases that can decide a goal are bisected on to 0.5 %, a goal needs a ratio above 1.005, and the
       range top (1000 fC) is more than twice the heavy load times VDD.
     - The heavy-load goals (ratios 1.033 to 1.039), and tests/test_set_budget.py, which holds the goals' bound
       to 1 plus the stop in set/strike.toml.
   * - 19
     - Propagated width has no second check, and an inverting cell lets a width measure pair the wrong edges.
     - major
     - A pulse-sanity case through sg13g2_inv_1 at 300 fF, where the Liberty rise and fall delays differ by
       167.1 ps. Path delay against OpenSTA waits for the blocks.
     - tests/test_set_pulse.py (+173.5 and -169.9 ps for the two senses).
   * - S1
     - A held-on transmission gate had to take the last column, so a cell with two or three such gates in
       parallel had no placement at any width.
     - blocker
     - Held-on pairs take the last columns, one a column, and share one contact and strap per net.
     - tests/unit/test_place.cpp and test_layout.cpp (PlaceHeldOn, HeldOnColumnsShareOneContactAndStrapPerNet).
   * - S2
     - Held-on pairs on unrelated nets, or of unequal widths, still find no placement, because the larger row
       fills every held-on column and neighbours there must share a diffusion. No cell needs either yet.
     - minor
     - None yet. Found by a probe on a scratch copy while the tests above were written, not kept as a case.
     - Not covered.
   * - S3
     - The first bench read a glued value (``0.6x7``) as 0.6, took an infinite value, let the strike fall inside
       the input ramp, and never struck the bottom of the range when the start was at the top.
     - major
     - Values must be whole finite numbers, the timing and held_share are checked, and a start at the top
       halves down from it.
     - tests/test_set_qcrit.py, whose cases were listed misses until the fix.
   * - S4
     - Two inverters with two held-on gates passed every critical-charge goal but filtered 31.4 ps at tt, below
       the 33.2 ps of the cell before resizing.
     - major
     - A third held-on gate (34.8 ps).
     - The goal ``pulse_beset_tgf_inv_1_tt_kept`` in signoff/beset.toml.
   * - S5
     - The generator's report names a replica's inner net as the circuit spells it (X0_n1), and Magic writes it
       in lower case (x0_n1), so the split strike could not find the node on the extracted netlist.
     - major
     - The bench matches report names to netlist nodes without regard to case, as SPICE does, and fails on a
       name that matches two nodes.
     - tests/test_set_qcrit.py (test_replica_names_are_matched_without_case,
       test_replica_name_that_matches_two_nodes_fails).
   * - S6
     - A strike shared equally by r1 and r2 upsets beset_gdmr_nand2_1 at about three times the kit cell's charge
       at the light load and not at all within the range at the heavy load, so the split case alone does not
       fix a drain distance, and the bench has no model of charge sharing with distance.
     - minor
     - The distance assumes a sharing length of 0.5 um and asks that a double upset takes the range's top of
       1000 fC, which gives 2.12 um. The sharing length is our assumption, not a measurement, and a measured one
       would change the distance.
     - The split-strike stretch rows of signoff/beset.toml. The sharing length itself is not covered.
   * - S7
     - With the distance rule, beset_gdmr_nand2_1 routes only at 13 sites, one over the benchmark's target of 12,
       and its solve takes 906.7 s against 60 s, while the three empty columns between the replicas hold nothing.
     - major
     - None yet. The architecture's remedy, the replica solved once and placed twice at the distance with the
       guard gate between, is not built.
     - signoff/pending (generator:gdmr_nand2_width, budget:gdmr_nand2_solve, objective:beset_gdmr_nand2_1).
   * - S8
     - With the voter, the Schmitt buffer and their kit cells, the SET benches would have taken about 67 CPU
       minutes (estimated from the CDL runs) against their 45, because every run settled for 15 ns at a 2 ps step.
     - major
     - Each load has its own strike time and window (now 2 ns and 1 ns at the light load, 8 ns and 2 ns at the
       heavy one). Each shortening was checked on extracted netlists against the times before (set/strike.toml).
       The critical-charge benches run with ``--least-only`` under signoff: on the netlists of the ``.ci/run`` of
       2dd7573 they took 28.2 CPU minutes outside signoff against that run's 50.3, every figure within 0.35 %.
     - The set_budget stage of ``make test``, which fails past the budget, and the settings tests of
       tests/test_set_qcrit.py.
   * - S9
     - In the six-transistor Schmitt trigger at the kit's widths, a strike on yn against its held level upsets
       the heavy load at 28 fC at tt, because the feedback device lifts the stack's inner node and starves the
       pull-down; a doubled output inverter, the usual remedy at the output, made yn weaker still.
     - major
     - beset_stbuf_1 has three copies of each series stack, 0.5 um feedback devices, and the kit inverter with a
       0.3 um PMOS beside it. Its hysteresis is 139 mV at tt, against 341 mV at the kit's widths.
     - The eight qcrit goals of beset_stbuf_1 in signoff/beset.toml.
   * - S10
     - At the heavy load a voter whose output stage equals sg13g2_a21o_1's ties with it, and a stronger pull-up
       makes yn, held high by one series PMOS pair, the weak node (201 fC with a 0.3 um PMOS added).
     - minor
     - The pull-up is split into two 0.6 um PMOS (1.2 um in all). The built cell clears the kit cell at the heavy
       load by 1.2 % at tt and 0.9 % at ss, above the goals' 0.5 % stop but with little room.
     - The four qcrit goals of beset_maj3_1 in signoff/beset.toml.
   * - S11
     - beset_gdmr_nand2_1 upsets at 0.34 to 0.87 of sg13g2_nand2_1's charge at 23.4 to 180 fF.
     - major
     - None: guard stacks of four copies pass on the CDL, need 16 sites and found no routing.
     - Goals at 23.4 and 64.8 fF; signoff/pending.
   * - S12
     - beset_stbuf_1 upset at 0.61 to 0.86 of sg13g2_buf_1's charge at 108 and 180 fF: feedback starved yn's
       restoring stack.
     - major
     - Three copies of each series stack; above the kit cell at every load.
     - Goals at 108 and 180 fF.
