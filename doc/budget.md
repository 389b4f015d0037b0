# CI time on two cores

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

## The cell with the stability rows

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

## The cell with the stability rows and the sizing tool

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
