# CI time on two cores

One whole CI pass was timed on 2 cores on 2026-12-19. It ran on a fresh clone of main at commit 1777fd3, with a copy of the shared folder beside it, as `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run`. It passed in 1156 s (19.3 minutes), against the 60-minute limit and the plan's 50 minutes. signoff ran with -j 2, because `nproc` gives 2 under taskset. Its verdict was SIGNOFF PASS for lcdbuf, with eight open items in signoff/pending, none of them a check of lcdbuf.

| step | time |
|---|---|
| pip install of the package and its test extra | 12 s (timed again on its own, with the packages already present) |
| unit tests (pytest, 413 tests and one listed miss) | 53 s |
| layout, LEF and ring-and-dummy check | 7 s (timed again on its own with `make -B layout ringcheck`) |
| signoff lock, lef, rebuilt | under 1 s each |
| signoff drc | 28 s |
| signoff lvs | 4 s |
| signoff pex | 4 s |
| signoff spec, 363 simulations | 800 s |
| signoff faults, 7 planted faults | 282 s |
| whole pass | 1156 s |

signoff runs its checks side by side, so the rows above add up to a little more than the whole pass.

The table below gives the spec check's simulations, summed per bench. Each run's time is taken from its deck to its log, in the same pass.

| bench | runs | sum of run times | longest run |
|---|---|---|---|
| step (ring_light) | 27 | 498 s | 22.4 s |
| loopgain (pm and pm_light) | 108 | 267 s | 3.9 s |
| startup_slow | 9 | 168 s | 23.3 s |
| settle | 9 | 164 s | 25.8 s |
| offset | 120 | 161 s | 2.2 s |
| iq | 27 | 83 s | 10.7 s |
| startup | 9 | 71 s | 10.3 s |
| startup_zero | 9 | 71 s | 10.1 s |
| dcgain | 27 | 65 s | 4.1 s |
| noise | 9 | 13 s | 2.0 s |
| psrr | 9 | 13 s | 2.0 s |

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

An earlier pass on 2 cores, at commit 2b1e9dd and before the step bench and the 1 µHz dcgain reading, took 869 s. A pass on 8 cores (signoff -j 8) took 434 s for signoff alone, in the run of 2026-12-19 20:51 UTC.
