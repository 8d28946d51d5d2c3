# The generator

`beset` reads one cell's circuit description (cells/CELL.sp), the kit's rule values and tech/template.toml, and
writes build/gds, build/lef, build/cdl and build/beset/CELL.json. It solves two z3 models in turn; every check
has random_seed 1, one thread and an rlimit by count, and a check that ends undecided stops the cell with a
message naming the cell, the stage and the limit.

## Placement

One column per gate, an NMOS and a PMOS device in each (or a gap). Neighbouring devices share a diffusion where
their facing terminals are on one net; a device may be flipped for that. Gates in one column are on one poly
line where they share a net; gates tied apart (a transmission gate's PMOS gate to VSS and its NMOS gate to either
rail) get a split column, with the NMOS gate's contact strapped on Metal1 to its rail. The column count starts from a lower bound computed outside z3 from Euler trails of the
NMOS and PMOS graphs and goes up by one until a placement routes, up to four columns above the bound.

Rule to add with the GDMR cells (not built yet, listed as `set:replica_drain_distance` in signoff/pending): the
second replica repeats or mirrors the first, and matching output drains of the two replicas must lie at least a
minimum distance apart, so that one particle cannot reach both. The distance is chosen with the split-strike
case of the critical-charge bench (doc/set_study.md).

## Routing

Contacts, Metal1 tracks and stubs, Via1, and Metal2 on 0.48 um tracks whose line ends come in variants
that carry the minimum-area extension. The
objective is lexicographic: the hit points of the weakest pin, then the total, then fewer Metal2 segments.
