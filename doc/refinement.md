# Refinement of the equation sizes

`python -m abbuf.refine specs/lcdbuf.toml` (`make refine`) starts from the equation sizes of `python -m abbuf.sizing` and moves four variables with scipy's COBYQA, on figures that the project's own benches give on the schematic. It writes sizing/lcdbuf.refined.sizes.toml and appends every evaluation, with its variables and figures, to sizing/lcdbuf.log.md. The refined cell meets every row of the specification after extraction, but one planted fault no longer fails on it, so the signed-off sizes in sizing/lcdbuf.sizes.toml are still the hand sizes of the first release. Why, and what would settle it, is in the section The planted faults.

## How it works

| variable | range | what it sets |
|---|---|---|
| miller_area_um2 | 300 to 800 µm² | each Miller capacitor and its balance capacitor, at L = 10 µm, in fingers of at most 10 µm |
| reference_scale | 0.7 to 1.4 | the reference current against the equation cell's, through the length of the triode device MRR |
| class_ab_scale | 0.6 to 1.6 | the current of both class-AB diode stacks (MABS and its NMOS twin) against the equation cell's |
| input_l_um | 4 to 10 µm | the gate length of both input pairs, at the equation cell's W/L |

Each evaluation writes the netlist of its sizes and runs 14 decks rendered from the bench templates at the binding points: the loop gain at fs_m40 and 1.65 V, at ss_m40 and 1.8 V (the tail switch's transition), at ss_m40 and 2.2 V with 0 µA and ±2 µA, and the two worst gain-margin points at 100 pF; the release at ff_85 into 10 pF and 100 pF, the panel edge and the settling at ff_85, the supply current at tt and at ss_m40 at 2.2 V, and the open-loop gain at ff_85. The offset is the sizing's own equation at 1.1 V, and the area is the planned box of abbuf.layout. The runs of one evaluation share the cores through abbuf.ngspice, each in its own folder under build/refine/.

The objective is the supply current at tt and 2.2 V plus the planned area, each divided by the equation cell's. Every constraint keeps a margin inside its limit: phase margin at least 55°, gain beyond the crossing at most −11 dB, settling at most 800 µs, panel edge at most 90 µs, release at most 1000 µs, supply current at most 1.8 µA at tt and 3.15 µA at ss_m40, a positive open-loop gain of at least 3162 V/V, and a 3σ offset of at most 6 mV. A figure that a bench refuses counts as a constraint missed by its whole bound. Sizes are rounded to the drawn grid before they are simulated, and a point that rounds to sizes already run reuses that evaluation without counting it. The count of evaluations is the budget: the 41st is never run (tests/test_refine.py), and nothing in the refinement is random.

## Result

The run of 2026-12-21 (working tree of 5dd9d4f) ran 29 evaluations before COBYQA reached its final trust radius, and evaluation 14 met every constraint with the least objective, 1.765 against 2.000 for the equation cell. Two more runs, the second in the clean clone of the timed `make all` of commit b15872b, wrote the same sizes and the same evaluations. The class-AB scale ended on its lower bound of 0.6.

| group | equation | refined | signed-off (hand) |
|---|---|---|---|
| ref_triode | 0.3/56 | 0.3/50 | 0.3/48 |
| class_ab_source | 0.71/4 | 0.43/4 | 0.83/4 |
| ab_source_n | 0.7/10 | 0.42/10 | 0.83/10 |
| input_p | 12/10, ng 2 | 9/7 | 30/10, ng 3 |
| input_n | 18/10, ng 2 | 13/7, ng 2 | 16/10, ng 2 |
| miller_cap, balance_cap | 54/10, ng 6 | 73/10, ng 8 | 48/10, ng 6 |

Sizes are W/L in µm. The other groups of the refined cell are the equation cell's, and sizing/lcdbuf.log.md lists every group against the hand sizes.

## The refined cell after extraction

`signoff run -j 7 signoff/lcdbuf.toml` ran on the refined sizes on 2026-12-21 (working tree of 5dd9d4f with sizing/lcdbuf.sizes.toml replaced by the refined sizes, signoff 1.6c). DRC, LVS, the extraction, the LEF and all 20 rows passed. The hand cell's figures are those of the lcdbuf datasheet before this change (sign-off run of 29fde52).

| row | bound | refined cell | hand cell |
|---|---|---|---|
| iq_typ | at most 2 µA | 0.941 µA | 1.57 µA |
| iq | at most 3.5 µA | 1.589 µA (ss_m40) | 2.471 µA (ss_m40) |
| area | at most 15000 µm² | 11717 µm² | 12427 µm² |
| pm | at least 50° | 59.17° (ss_m40, 2.2 V, 1 nF) | 52.17° |
| pm_light | at least 45° | 74.79° | 70.29° |
| pm_load | at least 45° | 65.47° | 55.57° |
| gain_margin | at most −10 dB | −18.26 dB | −14.71 dB |
| gain_margin_1n | at most −10 dB | −18.44 dB | −13.56 dB |
| settle | at most 1000 µs | 754.7 µs (ff_85) | 542.9 µs |
| offset | ±11 mV | 6.09 mV (tt, 2.2 V) | 6.78 mV (tt, 1.1 V) |
| dcgain | at least 70 dB | 118.2 dB | 148.7 dB |
| startup | at most 2000 µs | 633.3 µs | 400.5 µs |
| startup_zero | at most 2000 µs | 973.8 µs | 945.4 µs |
| release | at most 2000 µs | 54.3 µs | 49.7 µs |
| panel_switch | at most 100 µs | 87.1 µs (ff_85) | 79.7 µs |
| psrr (stretch) | at least 50 dB | 35.3 dB, missed | 41.0 dB, missed |
| noise (stretch) | at most 100 µVrms | 118.6 µVrms, missed | 137.5 µVrms, missed |

The refined cell draws 40% less current at tt and holds 7° more phase margin at its worst point, in 6% less area. It settles and starts more slowly, and it rejects the supply 6 dB worse at ff_85.

The refinement's least phase margin, 61.54° at ss_m40, 2.2 V and 1 nF, was simulated again with the loop broken at INN (1 GH) and driven through 1 MF, which gave 61.55° against Tian's 61.545°; tests/test_refine.py holds the two within 1°.

The bias generator was signed off with the refined lcdbuf as well, in a copy of 495a599 with the refined sizes in sizing/lcdbuf.sizes.toml (`signoff run -j 4 signoff/lcdbias.toml`, 2026-12-21, signoff 1.6c). It passed every row and its fault.

| row | bound | with the refined lcdbuf | with the hand lcdbuf (tree of 4b79837) |
|---|---|---|---|
| cell_iq_typ | at most 6 µA | 3.70 µA | 4.95 µA |
| cell_iq | at most 9.5 µA | 4.95 µA (ff_m40) | 6.64 µA (sf_m40) |
| ratio_n4a3, ratio_n3a2 | at most 2% | 0.274%, 0.303% | 0.274%, 0.301% |
| level_error | ±11 mV | −0.104 mV | −0.005 mV |
| half_settle | at most 1000 µs | 474.7 µs | 380.8 µs |
| largest level deviation | at most 11 mV | 0.107 mV | 0.016 mV |
| area | | 37278 µm² | 34439 µm² |

The lcdbias layout grows by 8%, because the refined lcdbuf is narrower and taller than the hand cell.

## The planted faults

Six of the seven faults failed their checks. class_ab_doubled, the class-AB source MABS drawn at twice its width, raised iq_typ from 0.941 µA to 1.475 µA, which is under the 2 µA bound, so spec:iq_typ did not go from pass to fail. On the hand cell the same fault gives 2.28 µA or more.

The escape follows from the objective. The refinement spent the supply-current margin mostly on the class-AB current, which it took to 0.6 of the equation cell's. At tt and 2.2 V the output devices of the refined cell idle at 526 nA, against 1152 nA in the hand cell, and with MABS doubled they carry 1039 nA, so the supply current rises by 0.53 µA where the bound leaves 1.06 µA of room (operating points of the schematics, run through abbuf.ngspice on 2026-12-21).

The project never changes a design so that a fault is caught, and the pending list of the lock admits no lcdbuf item, so the escape cannot stand as a listed miss either. The refined sizes therefore stay in sizing/lcdbuf.refined.sizes.toml, and abbuf:step:sizing stays in signoff/pending. Two ways out are open and neither is the refinement's to take: the plan can plant the class-AB fault at a size that a refined cell still fails, or it can accept a refined cell whose class-AB current is held at the equation cell's by a design reason of its own.

## Known limits

- The panel edge at the chosen point read 23.5 µs on the schematic and 87.1 µs after extraction. Thirteen other evaluations with the class-AB scale at 0.6 read 79 µs to 92.6 µs on the schematic, so the chosen point's schematic figure is an outlier, and the 90 µs constraint held after extraction by 3 µs.
- The offset constraint is the equation at 1.1 V, where only the PMOS pair conducts. After extraction the refined cell's worst 3σ offset is at 2.2 V (6.09 mV, NMOS pair), over the 6 mV that the constraint keeps at 1.1 V, though inside the 11 mV limit.
- The binding points are those of the equation cell. The refined cell met every row after extraction, so no point was added.
