# BESET

BESET is a library of standard cells for the IHP SG13G2 process that are hardened against single-event
transients (SET), together with the program that draws them. Each cell starts as a small SPICE description in
`cells/`. The generator, a C++17 program, places the transistors and routes Metal1 and Metal2 by solving constraint
models with z3, and writes GDS, LEF and a flat CDL. The cells share rows with the kit's own sg13g2_stdcell cells.
The library views we commit (CDL, LEF, Liberty and Verilog) are copies of the built ones.

## Requirements

The build needs g++ with C++17, CMake, Python 3 with venv, and the Debian packages nlohmann-json3-dev,
libtomlplusplus-dev and libgtest-dev; the tests also use GNU time (the Debian package time). z3, pytest and the klayout module come from PyPI into `.venv/`
(see `requirements.txt`). The kit must be installed under `$PDK_ROOT` (default `/opt/pdk`) as `ihp-sg13g2`.

KLayout, Magic, Netgen and ngspice must be on the PATH, and so must `signoff`, the project's sign-off tool. We need
`signoff` but do not ship it. A library counts as signed off only after a run whose last line reads `SIGNOFF PASS`.

## Use

```sh
make          # build, extract and characterise every cell listed in cells/LIST into build/
make test     # unit tests, the objective rows check, signoff run signoff/beset.toml, then signoff/pending
make views    # copy the built CDL, LEF, Liberty and Verilog views into views/
make bench-generator  # the generator's benchmark on tests/cases/generator (not part of make test)
```

`make` builds the generator and the virtual environment first where needed. Cells are built one by one, so
`make -k -j$(nproc)` carries on past a cell that fails to solve. The cells' solves run at most SOLVE_JOBS at once:
the memory available (MemAvailable in /proc/meminfo) divided by 3000 MB, the largest cell's budget, and no more
than the cores. make says how many it runs and why; `make SOLVE_JOBS=N` overrides the count, and make stops if
it cannot read the memory available. Library cells are built with the comparisons and the objective search run
to the end (`LIBRARY_SEARCH` in the Makefile). A cell whose report lists an objective step that the generator
left undecided, or an open end of its search at or below its width (a layout undecided, not compared or untried,
a placement not drawn, an origin not tried), must have a row `objective:CELL` in signoff/pending naming each,
and `make test` fails otherwise. `make bench-generator` also runs two reordered copies of every circuit, written by
tools/reorder_circuit.py. CI runs `.ci/run`, which installs the packages and then calls `make test`.

## Tree

| folder | contents |
|---|---|
| `cells/` | circuit descriptions, one per cell, and `LIST` of the cells to build |
| `src/` | the generator |
| `char/` | the characteriser, which writes Liberty and Verilog from ngspice runs |
| `tech/` | the cell template (`template.toml`) |
| `tools/` | helper scripts, among them the klayout GDS writer |
| `views/` | committed library views |
| `signoff/` | sign-off configuration and the list of open items |
| `doc/` | design notes and results |
| `tests/` | unit tests, test inputs (`cases/`) and files taken from elsewhere (`fixtures/`) |
