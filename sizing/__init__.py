"""Sciburst sizing tool (hand-written).

The method is that of Song and Kwack, "A Simulation-Based Analog Cell Synthesis with Improved
Simulation Efficiency" (Journal of the Institute of Electronics Engineers of Korea, 1999): a cell is
split into sub-circuit generators, each sized by repeated simulation of a small test circuit, with a
coarse search of growing steps, a fine search of shrinking steps once the error changes sign, and a
store of every simulated point that later runs start from.

Modules:
  ngspice    - runs one deck in `ngspice -b` and parses its printed `name = value` figures
  search     - the one-variable coarse/fine search on any callable f(x)
  store      - the JSON store of simulated mirror points
  mirror     - the current-mirror test circuit and generator (Ro and Vomin targets)
  equations  - first-cut equations of the two-stage Miller op-amp, per-side nulling resistor
  firstcut   - `python3 -m sizing`: the plan's first cut and the summing stage's mirrors
"""
