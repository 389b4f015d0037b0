# Abbuf

Abbuf turns a specification file into a sized, simulated and laid-out micropower rail-to-rail buffer for the bias levels of multiplexed segment-LCD drivers, on IHP SG13G2 with its 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) and rppd resistors. The first block is lcdbuf, a unity-gain buffer that holds one level (VLCD/3, VLCD/2 or 2·VLCD/3) against 100 pF to 1 nF on about a microamp.

## Commands

| command | what it does |
|---|---|
| `make` | builds the netlist, the benches and the layout of lcdbuf from source, then runs `signoff run` on signoff/lcdbuf.toml and prints the verdict and the open items |
| `make test` | the unit tests (pytest), then the same sign-off run; this is what CI runs |

Both need the tools of the project's machine image on PATH: ngspice 45, Magic, Netgen, KLayout and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk). The Python packages (jinja2, numpy, scipy, pandas, pytest) install with `python3 -m pip install -e ".[test]"`, which .ci/run does.

## Sign-off

The project needs the sign-off command `signoff` (see `signoff help`). It judges every row of the specification (signoff/lcdbuf.limits.toml, a copy of the locked file) on the extracted layout over all corners and mismatch, and also DRC, LVS, the project's own rows and the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, each item on its own row with its reason, and the design is not signed off.

## Layout of the repository

| path | contents |
|---|---|
| specs/lcdbuf.toml | the design's own choices (levels, loads, targets); it names the limits file |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| abbuf/ | the Python steps, each runnable alone (`python -m abbuf.netlist`) |
| sizing/lcdbuf.sizes.toml | the committed sizes |
| cells/lcdbuf.spice | the schematic, generated from the sizes |
| templates/bench/, benches/ | testbench templates and the decks rendered from them |
| docs/ | the budget, the review table and the run records |
| tests/ | unit tests, their cases and the planted faults |
