# CI time on two cores

## Alone on two cores

A whole CI pass of commit 8e769a8 was timed on 2 cores on 2026-12-21, on a fresh clone without the shared folder beside it (so signoff's lock check read N/A), as `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run`, started at 16:04 UTC with nothing else running on the machine. It ended with SIGNOFF PASS for lcdbuf and then for lcdbias (signoff 1.6c) in 2789 s (46.5 minutes), under the 50 minutes that the lcdbias work aimed for. The passes recorded below ran beside other jobs. No cell, bench or sizing file changed between b15872b and 8e769a8.

| step | time on 2 cores |
|---|---|
| unit tests (pytest on two workers, 931 tests and three listed misses) | 175 s |
| lcdbuf: signoff spec | 1256 s |
| lcdbuf: signoff faults, 7 planted faults | 336 s |
| lcdbias: signoff drc, beside its spec check | 81 s |
| lcdbias: signoff spec | 717 s |
| lcdbias: signoff faults, ratio_swapped | 267 s |
| whole pass | 2789 s |

## With the refinement and the schematic pass

A whole CI pass of commit 4b79837 was timed on 2 cores on 2026-12-21, on a fresh clone with a copy of the shared folder beside it, as `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run`, started at 03:33 UTC. It ended with SIGNOFF PASS for lcdbuf and then for lcdbias in 3281 s (54.7 minutes), within the 60-minute limit and still over the 50 minutes that the lcdbias work aimed for. A `make all` ran on cores 2 and 3 for the whole pass, and sign-off runs and studies on cores 4 to 7 for most of it. This commit adds the refinement's tests, and it runs the system benches with cshunt and bias_op with Sparse 1.3 again (Design review of lcdbuf, the rows on the system benches and on bias_op).

| step | time on 2 cores |
|---|---|
| unit tests (pytest on two workers, 931 tests and three listed misses) | 227 s |
| lcdbuf: signoff spec | 1557 s |
| lcdbuf: signoff faults, 7 planted faults | 404 s |
| lcdbias: signoff drc, beside its spec check | 82 s |
| lcdbias: signoff spec, 36 simulations | 750 s |
| lcdbias: signoff faults, ratio_swapped (nine runs of system_n3a2) | 287 s |
| whole pass | 3281 s |

lcdbias's runs in the same pass, each from its deck to its log (`python3 -m studies.lcdbuf.cost times` on the spec folders):

| bench | runs | sum | longest |
|---|---|---|---|
| system_n4a3 | 9 | 694 s | 88.7 s |
| system_n3a2 | 9 | 416 s | 50.8 s |
| bias_op (Sparse 1.3) | 9 | 231 s | 47.5 s |
| half_switch | 9 | 145 s | 18.7 s |
| system_n3a2 in the fault ratio_swapped | 9 | 499 s | 61.7 s |

## make all on two cores

A whole `make all` of commit b15872b was timed on 2 cores on 2026-12-21, on a fresh clone with a copy of the shared folder beside it, as `taskset -c 0,1 env HOME=<empty folder> make all`, started at 04:42 UTC. It ended with rc 0 in 6198 s (103.3 minutes), with SIGNOFF PASS for lcdbuf and for lcdbias and a report that lists only the two stretch rows psrr and noise of lcdbuf, before and after extraction. A CI pass of the same commit ran on cores 2 to 7 for its first 28 minutes and passed in 1673 s. The step times below are read from the times of the files that each step wrote.

| step | time on 2 cores |
|---|---|
| characterise (every gm/ID table and the C-V table) | 17 s |
| sizing | 28 s |
| refine (29 evaluations, 14 runs each, and three more runs) | 19.0 minutes |
| netlist, benches, layout, ringcheck and oppoint | 1 minute |
| schematic (every bench of both blocks with `signoff sim --schematic`) | 24 minutes |
| signoff of lcdbuf (spec 1744 s, faults 508 s) and of lcdbias (spec 957 s, beside its drc) with its fault | 58 minutes |
| report | under 1 s |
| whole make all | 6198 s |

The plan holds make all to 60 minutes on 2 cores, but its two sign-off runs alone take 50 to 58 minutes there, so no count of evaluations or samples inside the refinement or the schematic pass could bring it under. The overrun stands in signoff/pending (abbuf:step:make_all). The refinement's budget is its count of 40 evaluations, of which this run used 29.

## With lcdbias

A whole CI pass of commit 29fde52 was timed on 2 cores on 2026-12-21, on a fresh clone with a copy of the shared folder beside it, as `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run`, started at 00:16 UTC. It ended with SIGNOFF PASS for lcdbuf and then for lcdbias in 3400 s (56.7 minutes). That is within the plan's 60 minutes but over the 50 minutes that the lcdbias work aimed for. The system benches take that time at their fixed conditions, so the overrun is recorded here and in signoff/pending (abbuf:step:ci_time) rather than cut from the waveform. Cores 2 to 7 ran studies and an lcdbias sign-off beside it for its first 15 minutes.

| step | time on 2 cores |
|---|---|
| unit tests (pytest on two workers, 862 tests and three listed misses) | 206 s |
| lcdbuf: signoff spec, 516 simulations | 1652 s |
| lcdbuf: signoff faults, 7 planted faults | 448 s |
| lcdbias: signoff drc, beside its spec check | 85 s |
| lcdbias: signoff spec, 36 simulations | 821 s |
| lcdbias: signoff faults, ratio_swapped (nine runs of system_n3a2) | 231 s |
| whole pass | 3400 s |

lcdbias's runs in the same pass, each from its deck to its log (`python3 -m studies.lcdbuf.cost times` on the two spec folders):

| bench | runs | sum | longest |
|---|---|---|---|
| system_n4a3 | 9 | 734 s | 97.4 s |
| system_n3a2 | 9 | 507 s | 63.0 s |
| bias_op | 9 | 253 s | 57.2 s |
| half_switch | 9 | 126 s | 16.7 s |
| system_n3a2 in the fault ratio_swapped | 9 | 402 s | 50.6 s |

lcdbuf's 516 spec runs summed to 3271 s in this pass, against 3858 s in the pass of fcedd91 below, which shared the machine longer.

The commit after this pass, 5132d9a, solves bias_op's operating points with KLU. At tt and ss_m40 on the extracted cell that gave Sparse 1.3's figures to five digits in 8.7 s and 8.3 s instead of 18.5 s and 38.1 s, and in a six-core sign-off run of lcdbias each bias_op run took 6 s to 7 s, which would take about 190 CPU-seconds, or some 95 s on 2 cores, off the pass above.

An earlier pass of 3573cf4 ran the two sign-off runs side by side, each with -j 2, so that a core would not idle while one run's fault check simulated one run at a time. Four ngspice processes on two cores slowed every run, and the pass took 4482 s (74.7 minutes) with both verdicts SIGNOFF PASS, so the runs went back to one after the other.

### Where lcdbias's time goes

A system run simulates three frames (one to settle, one measured, one with every segment lit) of a panel of N COM lines and one SEG line through 4(N + 1) transmission gates, with both buffers of the extracted cell. In a 1/4-duty run on the schematic at tt, 40 µs and trtol = 1, 3 938 of its 6 648 time points lay in the first 0.3 µs after the 24 half-slot boundaries, where the switches turn and the buffers answer the line current, and 1 111 more in the next 20 µs. The largest step sets only the other 1 599. So the settings were chosen from measurements on the extracted cell at tt (each run alone on a loaded eight-core machine):

| settings | time of one system_n4a3 run |
|---|---|
| 40 µs, trtol = 1, Sparse 1.3 | 183 s |
| 40 µs, trtol = 3, Sparse 1.3 | 145 s |
| 40 µs, trtol = 1, KLU | 122 s |
| 40 µs, trtol = 3, KLU (committed) | 82 s (78 s to 93 s at the nine corners, seven runs at a time) |
| 100 µs, trtol = 1, KLU | 110 s, against 111 s at 40 µs |

ngspice's default trtol of 7 stopped five of the eighteen runs on the schematic with a timestep too small at a ladder node, and reltol = 3e-4 with trtol = 3 stopped the extracted run at tt, so neither was taken. The convergence run that holds the committed settings is studies/lcdbias/results/converge.txt (doc/lcdbias.md, Bench settings).

## lcdbuf alone

Before lcdbias, a whole CI pass of commit fcedd91 was timed on 2 cores on 2026-12-20, on a fresh clone with a copy of the shared folder beside it, as `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run`, started at 20:27 UTC. It ended with SIGNOFF PASS for lcdbuf in 2652 s (44.2 minutes), against the 60-minute limit, where the pass of 6572ab7 had taken 4607 s. For its first 15 minutes a sign-off run on six of the other cores and two profiles shared the machine. signoff ran with -j 2, and its drc, lvs and pex checks ran beside the spec check.

| step | time on 2 cores |
|---|---|
| unit tests (pytest on two workers, 806 tests and three listed misses) | 182 s |
| signoff drc | 31 s |
| signoff spec, 516 simulations | 1944 s |
| signoff faults, 7 planted faults | 477 s |
| whole pass | 2652 s |

An earlier pass of 51140da, the same work before the loopgain bench skipped ngspice's first Newton try, took 2896 s the same way (unit tests 194 s, spec 2009 s, faults 649 s). Each fault's own spec check runs with -j 1, so in the pass above the Miller fault's 81 loop-gain runs in series spanned 475 s of the fault check's 477 s.

The spec check's simulations, summed per bench from each run's deck to its log (`python3 -m studies.lcdbuf.cost times`, studies/lcdbuf/results/cost_times_a391dfd.txt and cost_times_fcedd91.txt). Before is the sign-off run of a391dfd on six cores beside other work (2026-12-20 18:40 UTC), after the 2-core pass above. A bench whose settings did not change (offset, dcgain, iq) moves only with the machine's sharing.

| bench | runs before | sum before | share | runs after | sum after | share |
|---|---|---|---|---|---|---|
| loopgain | 216 | 2 765 s | 36% | 198 | 1 535 s | 40% |
| release | 27 | 1 557 s | 20% | 27 | 777 s | 20% |
| step | 27 | 1 302 s | 17% | 27 | 291 s | 8% |
| startup_slow | 9 | 383 s | 5% | 9 | 94 s | 2% |
| panel_switch | 9 | 321 s | 4% | 9 | 158 s | 4% |
| settle | 9 | 317 s | 4% | 9 | 135 s | 3% |
| offset | 120 | 299 s | 4% | 120 | 363 s | 9% |
| startup | 9 | 188 s | 2% | 9 | 72 s | 2% |
| startup_zero | 9 | 170 s | 2% | 9 | 43 s | 1% |
| openloop | 27 | 130 s | 2% | 27 | 88 s | 2% |
| dcgain | 27 | 114 s | 1% | 27 | 140 s | 4% |
| iq | 27 | 103 s | 1% | 27 | 108 s | 3% |
| noise | 9 | 28 s | 0% | 9 | 27 s | 1% |
| psrr | 9 | 25 s | 0% | 9 | 26 s | 1% |
| all | 534 | 7 703 s | | 516 | 3 858 s | |

lcdbias was estimated at about 35 CPU-minutes of system benches before this work (the design review's DR18), which on 2 cores would add about 17 minutes and bring a pass with both blocks to about 62 minutes. Its runs came to 2 023 s (34 CPU-minutes) in the pass of 29fde52 above, and its sign-off added about 1 100 s.

## Where a sign-off run's time went, and what changed

The spec check was almost all simulation. Each bench was run once at tt on the extracted netlist with ngspice's run statistics appended (`python3 -m studies.lcdbuf.cost profile`, 2026-12-20, studies/lcdbuf/results/cost_profile_a391dfd.txt and cost_profile_51140da.txt). The second profile is of 51140da, before loopgain skipped ngspice's first Newton try. The wall time is the run's, the analysis time ngspice's own sum over its analyses, and the rest is loading and the control script. Before the change a loop-gain run solved its operating point five times (once on its own and once before each of its four AC sweeps, at 1.7 s each on the extracted cell) and spent about 1.3 s in the control script's loops over the sweep. Every transient ran at its largest step from start to end, so its time points were its window over that step, and the release and panel tails added 4.4 points for every breakpoint, since ngspice cuts the step to a tenth after each one.

| bench | before: wall | analysis | time points (rejected) | after: wall | analysis | time points (rejected) |
|---|---|---|---|---|---|---|
| loopgain | 11.4 s | 9.6 s | | 8.3 s | 7.7 s | |
| release | 55.8 s | 55.2 s | 12 352 (74) | 23.8 s | 23.4 s | 5 050 (1 813) |
| step | 41.0 s | 40.3 s | 10 324 (0) | 6.3 s | 5.9 s | 2 088 (0) |
| panel_switch | 37.6 s | 37.0 s | 8 159 (39) | 16.5 s | 16.2 s | 3 444 (1 291) |
| startup_slow | 36.8 s | 36.4 s | 10 675 (138) | 8.9 s | 8.6 s | 2 948 (199) |
| settle | 24.1 s | 23.5 s | 8 278 (61) | 9.2 s | 8.7 s | 2 238 (73) |
| startup_zero | 15.9 s | 15.2 s | 4 313 (129) | 5.4 s | 5.0 s | 1 344 (144) |
| startup | 14.2 s | 13.6 s | 4 391 (151) | 5.4 s | 4.8 s | 1 405 (163) |
| openloop | 5.1 s | 4.6 s | | 4.8 s | 4.3 s | |
| dcgain | 4.4 s | 3.8 s | | 5.6 s | 5.0 s | |
| iq, offset, psrr, noise | 2.3 s to 3.0 s | 1.9 s to 2.3 s | | 1.8 s to 2.9 s | 1.4 s to 2.4 s | |

The two profiles ran side by side on 2 cores each, so a bench whose settings did not change differs by the machine's noise, up to a quarter. Before the change each transient's points lay evenly over its window at its largest step (811 of settle's 8 278 points in each tenth after the first), and the last tenth of the release window held 76% of its points and the last two tenths of the panel window 82%. After it the release tail still takes 4 144 of 5 050 points, and a quarter of the release run's attempted steps are rejected, most of them by the pacing sines.

About 0.7 s of each run is ngspice loading the kit's models and the netlist, which signoff's header fixes. Apart from loopgain's skipped first try the operating points were left as they were. They take about 1.7 s each by gmin stepping, and a different path to them can change what they find (the design review's finding on operating points that stop short).

The changes, each made to a bench template or its settings in abbuf/benches.py:

- loopgain takes OUT's level from the first sweep's own operating point (`.options keepopinfo`), so it solves four operating points instead of five. Each of them began with ngspice's first try, Newton from its own start, which fails on this cell at every point of the spec check and took 3.1 s of an 11.5 s run at ss_m40, 2.2 V, 1 nF and 0.7 s of 9.7 s at tt, 1.65 V, 1 nF (two runs each way, beside the 2-core CI pass), so the bench skips it (`.options noopiter`). Gmin stepping clears every node and state before it starts, and every loop-gain figure of a six-core sign-off run with it agreed with one without it (the benches of 51140da) within 1.2 parts per million. The same option made two stand-in tests of other benches fail their operating points, whose circuits converge only on the first try, so only loopgain takes it. It finds the crossings, the phase crossings and the first local minimum with vector operations, looping only over the few intervals that hold one, and prints the same lines as before. A peak that stands more than 0.05 dB above both its neighbours in the zoom sweep is narrower than the zoom's spacing, so up to three zoom rounds close in on it. At four points of the extracted cell the vector reading gave the old bench's figures to the last printed digit.
- The transients take their largest step four times coarser where the run at four times finer settings gives the same figure within 1% at the row's worst point: step 0.2 µs to 1 µs, settle, startup and startup_zero 1 µs to 4 µs, startup_slow's ramp 10 µs to 40 µs, release 1 µs to 4 µs and panel_switch 0.2 µs to 0.8 µs. A step of 2 µs in the step bench gave 4.535% against 4.445%, 2% apart, so it stays at 1 µs. The exit from the 1% band is interpolated between the last sample outside it and the next, so a release or settling time no longer moves with the step.
- The release and panel tails are paced by two sines in quadrature (400 kHz and 1 MHz), each on 1 nF of its own beside the cell, instead of breakpoints every 100 ns and 40 ns. The stand-in tests of tests/test_recovery.py read the 5.7 MHz ring within the same bounds. Pacing at 200 kHz read that ring 2.7 times too high, and breakpoints every 200 ns 1.35 times.
- pm_load's and gain_margin_1n's zero-current points are written without an iload, so that they are the pm row's own runs. pm_load's zero-current points stand in the new row pm_load_zero with the same 45° bound. The loopgain bench runs 198 times instead of 216.
- The unit tests run on one pytest worker a core, each test file on one worker.

## Each row's worst figure before and after

From the signoff run of a391dfd (before: 2026-12-20 18:40 UTC, six cores) and the 2-core CI pass of fcedd91 (after: 20:27 UTC), both on the extracted netlist (`python3 -m studies.lcdbuf.cost compare`, studies/lcdbuf/results/cost_compare.txt). Every worst point stayed where it was (pm_load's and gain_margin_1n's now without the iload of 0).

| row | before | after | unit | worst point after | change |
|---|---|---|---|---|---|
| iq_typ | 1.56985 | 1.56985 | uA | tt vin=2.2 | +0.000% |
| iq | 2.47138 | 2.47138 | uA | ss_m40 vin=2.2 | +0.000% |
| settle | 541.991 | 542.896 | us | ff_85 cload=1n | +0.167% |
| offset | 6.78447 | 6.78447 | mV | tt vin=1.1, 3sigma of 40 samples | +0.000% |
| dcgain | 148.72 | 148.72 | dB | ff_85 vin=1.1 | +0.000% |
| pm | 52.1681 | 52.1681 | deg | ss_m40 cload=1n vin=2.2 | +0.000% |
| startup | 399.922 | 400.451 | us | ff_85 cload=1n | +0.132% |
| area | 12427.1 | 12427.1 | um2 | the bounding box of lcdbuf | +0.000% |
| psrr | 41.0139 | 41.0139 | dB | ff_85 vin=1.1 | +0.000% |
| noise | 137.521 | 137.521 | uVrms | ff_85 vin=1.1 | +0.000% |
| pm_light | 70.2932 | 70.2932 | deg | fs_m40 cload=10p vin=2.2 | +0.000% |
| ring_light | 4.44 | 4.455 | % | sf_m40 cload=10p vin=1.65 | +0.338% |
| startup_slow | 0.000181818 | 0.000181818 | % | ff_85 cload=1n | +0.000% |
| startup_zero | 944.349 | 945.407 | us | ff_85 cload=1n | +0.112% |
| open_loop_gain | 2.72899e+07 | 2.72899e+07 | V/V | ff_85 vin=1.1 | +0.000% |
| pm_load | 52.1681 | 52.1681 | deg | ss_m40 cload=1n vin=2.2 | +0.000% |
| pm_load_zero | 52.1681 | 52.1681 | deg | ss_m40 cload=1n vin=2.2 | +0.000% |
| gain_margin | -14.708 | -14.708 | dB | sf_m40 cload=100p iload=-100u vin=1.65 | +0.000% |
| gain_margin_1n | -13.561 | -13.561 | dB | ss_m40 cload=1n vin=2.2 | +0.000% |
| release | 49.2097 | 49.725 | us | ff_85 cload=100p rail=0 vin=1.1 | +1.047% |
| panel_switch | 79.5075 | 79.6761 | us | ff_85 cload=100p rail=0 vin=1.1 | +0.212% |

Release is the one row that moved by more than 1%. The bench before read the last sample outside the band at its 1 µs step, so its 49.21 µs was short of the exit by up to a step: the same bench at a quarter of the step read 49.55 µs, and the interpolated exit is 49.725 µs at the committed settings and 49.689 µs at four times finer ones.

## Convergence runs

Each bench whose settings changed, at its row's worst point after extraction, at the committed settings and at four times finer ones (a quarter of every largest step, four times the sweep density, zoom points and pacing frequency), from `python3 -m studies.lcdbuf.cost converge-all` (2026-12-20, studies/lcdbuf/results/cost_converge.txt):

| bench | point | committed | four times finer | time points |
|---|---|---|---|---|
| loopgain (pm, pm_load, gain_margin_1n) | ss_m40, 2.2 V, 1 nF | 52.168°, −13.561 dB | 52.182°, −13.545 dB | |
| loopgain (gain_margin) | sf_m40, 1.65 V, 100 pF, 100 µA sunk | 78.520°, −14.708 dB | 78.528°, −14.708 dB | |
| loopgain (pm_light) | fs_m40, 2.2 V, 10 pF | 70.293°, −26.333 dB | 70.309°, −26.333 dB | |
| step | sf_m40, 1.65 V, 10 pF | 4.455% | 4.440% | 2 088 and 8 264 |
| settle | ff_85, 1 nF | 542.896 µs | 542.831 µs | 2 199 and 8 256 |
| startup | ff_85, 1 nF | 400.451 µs | 400.449 µs | 1 334 and 4 308 |
| startup_slow | ff_85, 1 nF | 0.000182% | 0.000182% | 2 779 and 10 541 |
| startup_zero | ff_85, 1 nF | 945.407 µs | 945.334 µs | 1 302 and 4 297 |
| release | ff_85, 1.1 V, 100 pF, to VSS | 49.725 µs | 49.689 µs | 5 057 and 19 398 |
| panel_switch | ff_85, 1.1 V, line at VSS | 79.676 µs | 79.685 µs | 3 410 and 13 256 |

The cell before the stability repair (tests/fixtures/lcdbuf_9faf225.spice, its schematic at 9faf225) gives the responses that the benches exist to catch. At ss_m40, 2.2 V, 100 pF and 50 µA sourced, its loop gain rises through 0 dB again and peaks at 35.18 dB near 1.587 MHz. The committed loopgain bench reads 35.182 dB, as it does at four times finer settings, with the same two refusals. The bench as it was before read 27.36 dB there, against 35.15 dB at four times finer settings, because its single zoom was wider than the peak. Released at fs_m40 into 10 pF it oscillates from rail to rail: over a 300 µs window the release bench reads 2469.65 mV peak to peak at the committed settings and 2469.67 mV at four times finer ones, and refuses both. Each simulated microsecond of that ring takes about a second (75 000 time points in 375 s), so the 3 ms window would run past signoff's 30 minutes and fail as a time-out. tests/test_unrepaired_cell.py keeps both cases, the ring in a 60 µs window.

The loop-gain figures are also held to a second method, the loop broken at INN by 1 GH and driven through 1 MF (`probe_method = "inductor"`). After extraction it gave 52.178° against the bench's 52.168° at ss_m40, 2.2 V, 1 nF, 62.935° against 62.926° at tt, 2.2 V, 1 nF, and 78.520° and −14.734 dB against 78.520° and −14.708 dB at sf_m40, 1.65 V, 100 pF, 100 µA sunk (studies/lcdbuf/results/cost_hand_runs.txt). tests/test_loop_break.py holds the same three points of the schematic to 0.1° and 0.1 dB.

## Earlier records

One whole CI pass was timed on 2 cores on 2026-12-20, for the cell with 10 µm stacks. It ran on a fresh clone of main at commit 6841a67, with a copy of the shared folder beside it, as `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run`. It passed in 2387 s (39.8 minutes), against the 60-minute limit and the plan's 50 minutes. signoff ran with -j 2, because `nproc` gives 2 under taskset. Its verdict was SIGNOFF PASS for lcdbuf, with the open items of signoff/pending, none of them a check of lcdbuf.

| step | time |
|---|---|
| unit tests (pytest, 506 tests and one listed miss) | 62 s |
| pip install, operating-point report, layout, LEF and ring-and-dummy check | about 45 s together, the rest of the pass outside signoff |
| signoff lock, lef, rebuilt | under 1 s each |
| signoff drc | 30 s |
| signoff lvs | 4 s |
| signoff pex | 4 s |
| signoff spec, 363 simulations | 1757 s |
| signoff faults, 7 planted faults | 523 s |
| whole pass | 2387 s |

signoff runs its checks side by side, so the rows above add up to a little more than the whole pass.

The table below gives the spec check's simulations, summed per bench. Each run's time is taken from its deck to its log, in the same pass.

| bench | runs | sum of run times | longest run |
|---|---|---|---|
| step (ring_light) | 27 | 1200 s | 54.9 s |
| loopgain (pm and pm_light) | 108 | 590 s | 9.3 s |
| startup_slow | 9 | 453 s | 60.3 s |
| offset | 120 | 285 s | 3.4 s |
| settle | 9 | 262 s | 39.9 s |
| startup_zero | 9 | 193 s | 23.7 s |
| startup | 9 | 184 s | 24.5 s |
| dcgain | 27 | 160 s | 9.6 s |
| iq | 27 | 104 s | 12.4 s |
| noise | 9 | 26 s | 4.7 s |
| psrr | 9 | 25 s | 3.6 s |

The first release's pass at commit 1777fd3 took 1156 s on 2 cores, with 800 s for the spec check. The cell with 10 µm stacks has 83 devices instead of 49, with 36 nodes inside its stacks where the first release had 4, and its benches take 1.3 (iq) to 2.7 (startup_slow, startup_zero) times as long. The settling and start-up benches also run at reltol = 1e-4, which their transients need on the stacked cell.

The bench lengths are not shortened for time:
- The settling and start-up windows are 4 ms with a 1 µs largest step.
- The 100 ms ramp of startup_slow takes 10 µs steps.
- The step bench gives each edge 1 ms with a 0.2 µs largest step.

The step bench is the largest share. If the time ever binds, its windows can be cut, because at 10 pF the loop settles within about 300 µs.

The faults re-run only the checks they must fail, each on a rebuilt copy:
- the rows spec:iq_typ, spec:pm, spec:offset and spec:startup_zero;
- the LVS;
- the ring check;
- the picker's unit test.

A pass on 8 cores of the same cell, at commit 2a01938 on a fresh clone, took 1020 s, with 482 s for the spec check and 435 s for the faults.

### The cell with the stability rows

The record above is of the cell before the stability repair of issue 7, which added the rows open_loop_gain, pm_load,
gain_margin, gain_margin_1n, release and panel_switch (243 more extracted runs, 216 of them on the loopgain bench at
a sweep that now also finds every crossing) and made the openloop, release and start-up benches slower. A pass of
commit 591d83c on 2 cores (`taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone) was
started on 2026-12-20 at 08:25 UTC beside a pass on the other six cores and had not finished when this record was
written: after 51 minutes its spec check had run the loopgain, openloop and start-up benches and was in the release
bench, with the faults still to come. So the renewed 2-core time is not known, and by the sums of that pass it will
lie above the 50 minutes of the plan. It stands in signoff/pending as abbuf:step:ci_time. A pass on the other six
cores (cores 2 to 7, the same commit, started at 08:51 UTC) had passed drc, lvs, pex, lef, lock, rebuilt and all 19
items of its spec check, and had failed the planted faults class_ab_doubled, startup_kick_removed and
pair_finger_offset as they must, and it ended with SIGNOFF PASS in 2267 s (37.8 minutes) on six cores, with 1108 s
of spec check in the working-tree run of 08:26 UTC on the same six cores.

### The cell with the stability rows and the sizing tool

A whole CI pass of commit 6572ab7 (issue 8) was timed on 2 cores on 2026-12-20, on a fresh clone with a copy of the shared folder beside it, as `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run`. It ended with SIGNOFF PASS in 4607 s (76.8 minutes), over the plan's 50 minutes and over the 60-minute limit, so abbuf:step:ci_time stays in signoff/pending with this figure. A pass on the other six cores ran beside it for most of its spec check.

| step | time on 2 cores |
|---|---|
| unit tests (pytest, 779 tests and three listed misses) | 204 s |
| signoff drc | 34 s |
| signoff spec, 534 simulations | 3751 s |
| signoff faults, 7 planted faults | 602 s |
| whole pass | 4607 s |

The spec check's simulations, summed per bench from the same pass (each run's time from its deck to its log):

| bench | runs | sum of run times | longest run |
|---|---|---|---|
| loopgain (pm, pm_light, pm_load, gain_margin, gain_margin_1n) | 216 | 2715 s | 18.1 s |
| release | 27 | 1386 s | 71.0 s |
| step (ring_light) | 27 | 1174 s | 51.5 s |
| startup_slow | 9 | 396 s | 53.7 s |
| offset | 120 | 386 s | 4.2 s |
| settle | 9 | 382 s | 51.8 s |
| panel_switch | 9 | 247 s | 32.4 s |
| startup | 9 | 194 s | 26.7 s |
| dcgain | 27 | 148 s | 7.4 s |
| startup_zero | 9 | 147 s | 18.1 s |
| openloop | 27 | 125 s | 6.7 s |
| iq | 27 | 120 s | 14.9 s |
| noise | 9 | 27 s | 3.5 s |
| psrr | 9 | 26 s | 3.6 s |

The loopgain bench's 216 runs and the release bench's tail sampling now take more than half of the 7472 s of simulation. A pass of commit 77fa7ce on six cores (cores 2 to 7, fresh clone, started at 15:37 UTC beside the 2-core pass) ended with SIGNOFF PASS in 2163 s (36.1 minutes), with 1274 s of spec check and 658 s of faults, and the project's CI machine passed commit 2070363 in 1998 s.

A whole characterisation (`python -m abbuf.characterise` and `python -m abbuf.characterise --moscap`, 108 gm/ID tables and the C-V table) takes 13.8 s on 2 cores, and `python -m abbuf.sizing specs/lcdbuf.toml` about 30 s on one.
