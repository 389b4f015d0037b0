# CI time on two cores

One whole CI pass was timed on 2 cores on 2026-12-19: a fresh clone of main at commit 2b1e9dd, with a copy of the shared folder beside it, run as `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run`. It passed in 869 s (14.5 minutes), against the 60-minute limit and the plan's 50 minutes. signoff ran with -j 2, because `nproc` gives 2 under taskset, and its verdict was SIGNOFF PASS for lcdbuf with seven open items in signoff/pending, none of them a check of lcdbuf.

| step | time |
|---|---|
| pip install of the package and its test extra | 12 s (timed again on its own, with the packages already present) |
| unit tests (pytest, 371 tests) | 38 s |
| layout, LEF and ring-and-dummy check | 7 s (timed again on its own with `make -B layout ringcheck`) |
| signoff lock, lef, rebuilt | under 1 s each |
| signoff drc | 24 s |
| signoff lvs | 4 s |
| signoff pex | 4 s |
| signoff spec, 336 simulations | 526 s |
| signoff faults, 7 planted faults | 287 s |
| whole pass | 869 s |

signoff runs its checks side by side, so the rows above add up to a little more than the whole pass.

The spec check's simulations, summed per bench (the time from each run's deck to its log, from the same pass):

| bench | runs | sum of run times | longest run |
|---|---|---|---|
| loopgain (pm and pm_light) | 108 | 276 s | 4.3 s |
| startup_slow | 9 | 170 s | 24.0 s |
| offset | 120 | 150 s | 2.3 s |
| settle | 9 | 142 s | 19.1 s |
| iq | 27 | 73 s | 7.0 s |
| startup | 9 | 67 s | 9.8 s |
| startup_zero | 9 | 66 s | 10.0 s |
| dcgain | 27 | 55 s | 3.1 s |
| psrr | 9 | 14 s | 1.9 s |
| noise | 9 | 14 s | 2.0 s |

The bench lengths are not shortened for time. The settling and start-up windows are 4 ms with a 1 µs largest step, and the 100 ms ramp of startup_slow takes 10 µs steps. The faults re-run only the rows they must fail (spec:iq_typ, spec:pm, spec:offset and spec:startup_zero, plus the LVS, the ring check and the picker's unit test), each on a rebuilt copy. A pass on 8 cores (signoff -j 8) took 413 s for signoff alone (run of 2026-12-19 19:56 UTC).
