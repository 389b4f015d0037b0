# Abbuf

Abbuf turns a specification file into a sized, simulated and laid-out micropower rail-to-rail buffer for the bias levels of multiplexed segment-LCD drivers, on IHP SG13G2 with its 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) and rppd resistors. The first block is lcdbuf, an amplifier that is connected as a unity-gain buffer outside the cell and holds one level (VLCD/3, VLCD/2 or 2·VLCD/3) against 100 pF to 1 nF on about a microamp. doc/datasheet.md gives its figures after extraction, and doc/lcdbuf-budget.md explains the design. The second block is lcdbias, the bias generator: an rppd ladder, tap switches selected by HALF and two lcdbuf cells, judged by system benches that drive a multiplexed panel. doc/lcdbias.md explains it and doc/lcdbias-datasheet.md gives its figures.

## Commands

| command | what it does |
|---|---|
| `make` (`make all`) | the whole flow from a clean checkout, one step after another: characterisation, sizing, refinement, the netlists, benches and layouts of lcdbuf and lcdbias, the ring check, the operating points, every bench of both blocks on the schematic, the two sign-off runs, and last the report of every row before and after extraction; make stops at the first step that fails |
| `make test` | the unit tests (pytest), the operating-point report with its 50 mV saturation margins, the project's ring-and-dummy check of both layouts, then the same two sign-off runs; this is what CI runs |

Both need the tools of the project's machine image on PATH: ngspice 45, Magic, Netgen, KLayout, OpenVAF and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk). Every ngspice run sets PDK=ihp-sg13g2. The Python packages (jinja2, numpy, scipy, pandas, pytest and pytest-xdist) are installed by `make` and `make test` themselves into the Python that runs them (`PYTHON`, default python3) whenever one is missing, with `python3 -m pip install -e ".[test]"`; if that install fails, make stops with one line that names the command. `make test` runs the unit tests on one worker a core.

Steps of their own: `make characterise` (gm/ID tables at every corner of the limits file and at six finger widths, and the MOS capacitor C-V), `make sizing` (the equation sizes and their log), `make refine` (sizing/lcdbuf.refined.sizes.toml and the refinement section of sizing/lcdbuf.log.md), `make compare-sizes` (every bench on the schematics of the equation sizes and of the signed-off sizes), `make netlist`, `make benches`, `make layout` (GDS and .mag of both cells and lcdbuf's LEF under build/), `make oppoint` (doc/lcdbuf-oppoint.md, every device at every corner and level), `make ringcheck`, `make schematic` (every bench of both blocks on the schematic), `make signoff` (the open items of signoff/pending, then `signoff run` on signoff/lcdbuf.toml and then on signoff/lcdbias.toml, each ending with its verdict line), `make report`, `make va` (the Verilog-A model), `make datasheet` (doc/datasheet.md and doc/lcdbias-datasheet.md from the last sign-off runs and schematic pass) and `make mc-full` (500 offset samples after extraction). Each Python step also runs alone, for example `python3 -m abbuf.netlist`, `python3 -m abbuf.lcdbias`, `python3 -m abbuf.characterise --corner tt` or `python3 -m abbuf.lcd --duty 4`.

## Sign-off

The project needs the sign-off command `signoff` (see `signoff help`). It judges DRC, LVS, the extraction, the LEF, every row of the specification (signoff/lcdbuf.limits.toml and signoff/lcdbias.limits.toml, copies of the locked files) on the extracted layout over all corners and mismatch, the project's own rows and the planted faults. A block is signed off only when its run's last line is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands in signoff/pending, each item on its own row with its reason, and the design is not signed off. Rows starting with abbuf: are parts of the tool or rows that signoff does not gate (a missed stretch row), and rows starting with lcdbias: belong to the bias generator.

Before extraction, `make schematic` runs each [[bench]] of signoff/lcdbuf.toml and signoff/lcdbias.toml with `signoff sim --schematic`, one bench after another, and gathers the values of each block into build/schematic/lcdbuf.values.csv and build/schematic/lcdbias.values.csv, stamped with the commit they ran on. A row that misses its bound there is only reported, but a run that fails, or a row left without a value, fails the target once every bench has run. `make report` then sets each row's worst value on the schematic beside its worst value in the last sign-off run, with the bound, and lists every miss at the end, on the terminal and in build/report/lcdbuf.md and build/report/lcdbias.md. A missing or unreadable file, or a row missing from either one, stops the report. The datasheets carry the same two columns and mark each miss.

## Repository

| path | contents |
|---|---|
| specs/lcdbuf.toml | the design's own choices (levels, loads, targets); it names the limits file |
| specs/lcdbuf.oppoint.toml | the devices that are not meant to saturate, each with its reason |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| abbuf/ | the Python steps: kit (corners, model lines, devices and fitted ranges), ngspice (the one runner every simulation goes through), spec, characterise, lookup, sizing, netlist, oppoint, benches, layout, ringcheck, worst, schematic, report, views, lcd; for lcdbias also lcdbias (schematic), lcdbias_layout and panel (the drive schedule of the system benches) |
| sizing/lcdbuf.sizes.toml | the signed-off sizes, still the hand sizes of the first releases |
| sizing/lcdbuf.equation.sizes.toml, sizing/lcdbuf.log.md | the sizes that `python -m abbuf.sizing specs/lcdbuf.toml` computes from the specification and the tables, and the log of every step with its equation and inputs, which ends with the refinement's evaluations; doc/sizing-comparison.md sets the equation sizes against the signed-off sizes |
| sizing/lcdbuf.refined.sizes.toml | the sizes that `python -m abbuf.refine specs/lcdbuf.toml` refines from the equation sizes on the schematic; they meet every row after extraction but not yet every planted fault (Refinement of the equation sizes, in doc/) |
| cells/lcdbuf.spice | the schematic, generated from the sizes |
| sizing/lcdbias.sizes.toml, cells/lcdbias.spice | lcdbias's sizes and its schematic, which carries lcdbuf's subcircuit |
| templates/bench/, benches/ | testbench templates and the decks rendered from them |
| templates/char/, data/ | characterisation decks, gm/ID tables and the MOS capacitor C-V table |
| layout/, lef/ | the LEF script, the EXTBlock step of lcdbias's GDS and the committed LEF |
| va/ | the Verilog-A model |
| studies/lcdbuf/, studies/lcdbias/ | the scripts behind the budget's runs, and the convergence run of the system benches |
| doc/ | the budget, the datasheets, the review table (doc/design_review.rst), the CI time record and the bias generator's design note |
| tests/ | unit tests, their cases and fixtures, and the planted faults |
