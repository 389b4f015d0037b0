# lcdbias, the bias generator

lcdbias makes the two inner levels of a multiplexed segment-LCD driver from VLCD. A ladder of six equal rppd units between VLCD and VSS has taps at 1/3, 1/2 and 2/3 of VLCD, four sg13_hv transmission gates pick one tap for each buffer, and two lcdbuf cells, each connected as a unity-gain buffer inside the cell, drive V1 and V2. With HALF low the buffers hold VLCD/3 and 2·VLCD/3 (1/3 bias), and with HALF high both hold VLCD/2 (1/2 bias). The outer levels, VLCD and VSS, come from the supply itself.

| port | direction | meaning |
|---|---|---|
| VLCD, VSS | supply | 3.3 V and ground, VSS also the substrate |
| HALF | input | high selects 1/2 bias, a VLCD-level input (low at VSS, high at VLCD). A 1.2 V core-logic high is read as low, so a core signal needs a level shifter. |
| V1, V2 | output | buffered levels |

abbuf.lcdbias writes the schematic (cells/lcdbias.spice) from sizing/lcdbias.sizes.toml and carries lcdbuf's own subcircuit after it, so the schematic has no black box. abbuf.lcdbias_layout draws the layout around two lcdbuf cells placed as lcdbuf's own layout draws them.

## Ladder

Each unit is eight rppd bars of 0.5 µm by 73 µm in series, so a unit is about 300 kΩ at the typical sheet resistance of 260 Ω per square and the ladder draws 1.83 µA from 3.3 V. At the lowest sheet resistance of the kit's corners (234 Ω per square) it draws 2.03 µA. The ladder's only job at DC is the ratio of its taps, and every unit is drawn the same, so the taps carry no systematic error. The bars stand in one row inside their own p+ ring tied to VSS, joined end to end on Metal2 in ladder order.

A tap sees about 400 kΩ of ladder, and the buffer's input takes no DC current, so the ladder's current sets only its own noise and how fast a tap recovers from a kick. We kept it just under the 2 µA that the plan allows, because a buffer itself draws only about 1.5 µA at tt.

## Tap switches

| HALF | V1 from | V2 from |
|---|---|---|
| low | tap_13 (VLCD/3) | tap_23 (2·VLCD/3) |
| high | tap_12 (VLCD/2) | tap_12 (VLCD/2) |

Each switch is an NMOS of 1 µm by 0.45 µm beside a PMOS of 1 µm by 0.4 µm, driven from HALF and from an inverter inside the cell (MIVN, MIVP). The switches carry only the buffer's input charge, so their on-resistance matters only for the settling after HALF changes, which the half_settle row holds.

## System benches

Two benches judge the block, one for each mode: 1/4 duty with 1/3 bias (system_n4a3, N = 4, a = 3) and 1/3 duty with 1/2 bias (system_n3a2, N = 3, a = 2). Both have a theoretical Von/Voff of √3 = 1.732 (abbuf.lcd), and exchanging a and N in the second gives √5 = 2.236, which the planted fault ratio_swapped uses.

The ratio error depends as much on the drive conditions as on the buffers. A buffer that takes 1 ms to reverse a pixel loses about 18% of the ratio at 64 Hz with inversion inside each row slot, and under 2% at 8 Hz. The benches therefore fix the conditions below, and they are never changed to save run time.

| condition | value |
|---|---|
| frame rate | 64 Hz, the highest supported |
| inversion scheme | line inversion (type A): the polarity reverses inside every COM slot, so each half-slot is 1/(2·N·64 Hz) long (1.95 ms at N = 4, 2.60 ms at N = 3) |
| panel | N COM lines and one SEG line, 1 nF per pixel between its COM line and the SEG line |
| line resistance | 10 kΩ in series with each COM and SEG line |
| switches | one sg13_hv transmission gate (10 µm NMOS and PMOS in two fingers) for each line and each level that the line takes, driven by PWL sources that turn a gate off at the half-slot boundary and the next one on 200 ns later |

In the positive half of a slot the selected COM line sits at VLCD, the other COM lines at V1, a lit segment at VSS and an unlit one two bias units up (V2 at 1/3 bias, VLCD at 1/2 bias). The negative half mirrors it about VLCD/2. abbuf.panel builds this schedule, and tests/test_panel.py holds it to the hand formula of abbuf.lcd.

Each bench starts from its operating point with the switches in their first state and runs three frames. The first frame of the test pattern (only the pixel on COM 0 lit) settles, and the second is measured. The ratio of the rms voltages across the pixel on COM 0 (selected) and the pixel on COM 1 (not selected) over the second frame gives ratio_err_pct, the size of its error against the ratio that the benches step rendered from abbuf.lcd. The third frame lights every segment, which leaves a level with no line to drive in some half-slots (V2 in every positive half at 1/3 bias).

Over the last quarter of every half-slot of the second and third frames, each bench prints each level's largest deviation from its ideal tap voltage, split by whether the level drives a line then (connected) or not (released). The ratio alone hardly sees a level that oscillates (the design review's DR12), so these deviations have rows of their own, bounded by the buffer's offset bound of 11 mV.

## Rows of the project

| row | bench | bound | why |
|---|---|---|---|
| cell_iq_typ | bias_op | ≤ 6 µA at tt | two buffers' iq_typ bound and the ladder's 2 µA |
| cell_iq | bias_op | ≤ 9.5 µA at every corner | two buffers' iq bound and 2.5 µA for the ladder at its lowest sheet resistance |
| level_error | bias_op | ±11 mV | the DC error of V1 or V2 in either mode, the buffer's offset bound |
| half_settle | half_switch | ≤ 1000 µs | V1 and V2 back within 1% of their 0.55 V step after HALF changes, 1 nF on each, the settle bound of lcdbuf |
| level_connected_*, level_released_* | system benches | ≤ 11 mV | each level's largest deviation over the last quarter of every half-slot of the measured frame |
| lit_connected_*, lit_released_* | system benches | ≤ 11 mV | the same in the frame with every segment lit |

## Bench settings

The largest time step of the system benches is 40 µs, at reltol = 1e-4 and trtol = 3, with 1 fF from every node to ground (cshunt) and KLU as ngspice's sparse solver. The convergence run (`python3 -m studies.lcdbias.converge`, studies/lcdbias/results/converge.txt) held them on the extracted cell at tt, ss_m40 and ss_85 against a quarter of the step at trtol = 1. The ratio agreed within 0.003 percentage points and every level deviation within 0.011 mV, against tolerances of 0.01 points and 0.1 mV. Those tolerances are absolute, because the figures sit near zero, where 1% of a figure would ask the simulator for nanovolts.

Most of a run's time points lie in the first microsecond after each half-slot boundary, where the switches turn and the buffers answer the line current, so the largest step sets only about a quarter of them, and 100 µs saved only a few percent. At ngspice's default trtol of 7, five of the eighteen runs on the schematic stopped with a timestep too small at a ladder node. At 3, with KLU, all eighteen ran on the extracted cell in three sign-off runs, but on the schematic, whose nodes carry no wiring capacitance, some still stopped. The 1 fF of cshunt lets all eighteen run on the schematic, and on the extracted cell it moved the ratio error at tt by 0.0008 percentage points and shortened the run by 15%. The convergence run with cshunt (studies/lcdbias/results/converge.txt, commit 4b79837) held every figure within tolerance but one: system_n3a2 at ss_m40 read a connected deviation of V2 of 0.332 mV at the finer settings against 0.0147 mV at the committed ones. Three more runs of that point on the same extracted netlist, decks from the bench template run through abbuf.ngspice by a script that is not committed, read 0.0077 mV at the finer settings without cshunt, 0.0124 mV at 40 µs and trtol = 1 with it, and 0.0149 mV at 20 µs and trtol = 3 with it. So only the one combination of 10 µs, trtol = 1 and cshunt reads the larger value, which is 3% of the 11 mV bound, and its cause was not traced. Slower switch edges (1 µs) and narrower switches did not shorten a run. KLU gave the figures of Sparse 1.3 and took two thirds of the time on the extracted cell, whose coupling capacitors fill the matrix, and half to a fifth of the time on bias_op's operating points, but bias_op went back to Sparse 1.3 because with KLU a half-bias point on the schematic fell back to ngspice's transient and read a state 355 mV off its tap.

An extracted system run takes 80 s to 90 s (1/4 duty) and 55 s to 60 s (1/3 duty) on a core of its own, about twice the schematic's. One sign-off of lcdbias simulates 36 spec runs and the fault's nine, which is why it costs the CI as much as the doc/budget.md record shows.

## Figures

doc/lcdbias-datasheet.md gives every row at every corner from the lcdbias sign-off run of 2026-12-24 on commit 6009594 (signoff 1.6c). In short, the ratio is 0.26% to 0.27% high at 1/4 duty and about 0.30% high at 1/3 duty at every corner, against 2%. The selection ratio comes out slightly above √3 because the 10 µs edges of the lines (10 kΩ into 1 nF) cut both pixels' rms, the non-selected pixel's a little more. The levels settle to within microvolts of their taps by the last quarter of every half-slot, connected or released. The cell draws 4.95 µA at tt and at most 6.64 µA (sf_m40), and it is 225.2 µm by 153.0 µm (34,457 µm²).

## Known limits

- The cell before the stability repair did not ring in this panel at tt or fs_m40 (studies/lcdbias/results/unrepaired_tt.txt and unrepaired_fs_m40.txt). Its 1/4-duty run stopped with a timestep too small, which fails the rows as not measured, and its 1/3-duty levels stayed within 1 mV. The level rows are shown to catch a ringing level only by the stand-in tests of tests/test_lcdbias_benches.py.
- The extraction is capacitive only, as for lcdbuf. The supply feeds inside each lcdbuf are lcdbuf's own 0.2 µm trunks, which carry a panel edge's current of up to about 0.3 mA, and their resistance is not in the benches.
- lcdbias has no LEF of its own yet.
