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
     - The GDMR ``[[fault]]``, which must fail lvs of beset_gdmr_nand2_1. Not built yet.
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
       and beset_gdmr_xor2_1 are not built yet.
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
       build/gds/beset_tgf_inv_1.gds``. signoff prints the faults stage's time in the CI log. The other two
       faults are not built yet.
   * - 11
     - One particle can upset both replicas of a GDMR cell. With A = 0, the two inverter replicas of
       beset_gdmr_inv_1 can share a VSS source diffusion when the second copy mirrors the first, which puts their
       output drains under 1 um apart. A strike there pulls both low and the guard gate passes the wrong value,
       while a bench that strikes one node at a time reports both nodes above its range.
     - blocker
     - The placement model keeps matching drains of the two replicas a minimum distance apart. A bench case
       splits one strike's charge between the nearest such pair.
     - The placement rule in the generator's unit tests and the split-strike case in the critical-charge bench.
       Not built yet, because the GDMR cells and the SET study are not built.
   * - 12
     - The critical-charge comparison states no output load, and the load can reverse it. The kit cell's struck
       node carries the load (about 30 fF x 0.6 V = 18 fC at 30 fF), while a GDMR cell's weakest node may be the
       guard gate's output, which does not. A cell that leads with no load can then trail at 30 fF.
     - major
     - ``set/strike.toml`` states the loads, the same for our cell and its kit counterpart, and the goal must hold
       at both the lightest and the heaviest load of the Liberty table.
     - The critical-charge goals at both loads. Not built yet, because the SET study is not built.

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
