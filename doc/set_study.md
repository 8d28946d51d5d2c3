# SET study

The SET study is not built yet. There is no `set/` folder and no `set/strike.toml`, and every part described
here is listed in `signoff/pending` until it runs. This page says how we will build it.

The study asks whether a BESET cell is harder to upset than the kit cell it replaces. Our benches in `set/` run
under `signoff run` as `[[bench]]` commands, one per cell, at every corner (tt and ss). They simulate the
netlists that `signoff extract` writes, so the wiring capacitance of the real layout is in every figure. Each
kit counterpart (sg13g2_inv_1, sg13g2_nand2_1 and so on, paired as in the BESET architecture, section Cells) is
benched once, and a `[[goal]]` compares our figure with the kit's.

| figure | stimulus | result |
|---|---|---|
| critical charge | double-exponential current on one drain node | least charge that moves the output |
| propagated width | trapezoidal voltage pulse on one input | widest input pulse that is fully filtered |

These are the stimuli of the talk "Gate-Level Techniques for Mitigation of Single Event Transients (SETs) in
Combinational Circuits" (section 4, the analysis methodology). The talk's area, delay and power ratios are printed
beside ours as context only, because they come from another simulator and other circuits.

## Critical charge

The current source strikes the junction that is reverse-biased for the node's state. A node held high is hit on
its NMOS drain and pulled towards VSS, and a node held low is hit on its PMOS drain. The held value is set by a
transient run before the strike, never by a DC operating point, because a floating node would settle at a
leakage level instead of the value it holds.

The charge is bisected in log charge to 2 %, starting from the node's capacitance times VDD. The whole bisection
runs in one ngspice process, with `alter` and `reset` between steps. A node that does not move the output even at
the top of the charge range is reported as above that range.

The cell's critical charge is the least over its nodes, in the states that its function allows. For
beset_guard2_1 that means A = B. The floating states (A and B differ) are reported apart with that reason, because
a strike there meets only the node's capacitance and says nothing about the hardening.

A hardened cell whose critical charge does not exceed its kit counterpart's stays listed in `signoff/pending`.

## Output load

The load on the output changes the comparison, so the loads are stated in `set/strike.toml` and are the same for
our cell and its kit counterpart. The goal must hold at both the lightest and the heaviest load of the Liberty
table.

The reason is that the two cells do not carry the load on the same node. In sg13g2_inv_1 the struck node is the
output, so the load adds to its charge (moving 30 fF by half of VDD takes about 30 fF x 0.6 V = 18 fC). In a GDMR cell
the weakest node may be the guard gate's output, which sits behind the polarity inverter and never sees the load.
A GDMR cell that leads with no load can therefore trail at a heavy one.

## Strikes that reach two nodes

A GDMR cell only helps if one particle cannot upset both replicas. The placement model places the second replica
by repeating or mirroring the first, and a mirrored copy can put the two replicas' drains right next to each
other. For example, in beset_gdmr_inv_1 with A = 0 both inverter outputs are high, and if the two NMOS share one
VSS source diffusion their drains end up less than 1 um apart. One strike there pulls both outputs low, the guard
gate sees two inputs that agree, and the wrong value passes to the output. A bench that strikes one node at a time
reports both nodes above its range and misses this completely.

We close this in two places:

- The placement model keeps matching drains of the two replicas at least a minimum distance apart. The distance
  is set when the GDMR cells are built and is not chosen yet.
- The critical-charge bench gets a split-strike case that divides one strike's charge between the nearest such
  pair of drains, and the cell's figure is the least over single and split strikes.

The talk describes the same effect in section 2 (layout-based SET mitigation). In scaled processes one particle
can hit several transistors, and the remedy it lists is more space between them.

## Propagated width

A trapezoidal pulse is applied to each sensitised input and swept in width. The output pulse width is measured at
VDD/2, and the widest input pulse that is fully filtered is found by bisection.

## Path study

The path study repeats the strike on the first gate of both block variants, path10_kit and path10_beset, and
reports the width of the SET at the path output and the path delay. It follows the ten-gate NAND-NOR case study of
the talk (section 5). The talk injects its pulse with a bias-dependent current source, which we only plan for the
next release, so its widths are context and not a target.

## Strike parameters

The strike's time constants, the charge range, the pulse widths and the output loads are stated exactly once, in
`set/strike.toml`, each with its source. The benches read them from there and no bench repeats a value.
