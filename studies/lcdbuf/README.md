# lcdbuf studies

These scripts made the figures of doc/lcdbuf-budget.md. Each one runs from the project root, either as
`python3 -m studies.lcdbuf.NAME` or as `python3 studies/lcdbuf/NAME.py`, with ngspice and the IHP SG13G2 kit
under $PDK_ROOT. Every run goes through abbuf.ngspice, and every corner, with its process, supply and temperature,
comes from the limits file through abbuf.kit. A script writes one folder per run under build/runs/circuit/ (deck.sp,
deck.log and the raw data) and, where it has a summary, build/runs/circuit/results_NAME.txt, whose first line gives
the command and the date. At most two ngspice processes run at once. The benches are in lib/bench.py and the cell
variants in variant.py.

| script | arguments | folders | results file |
|---|---|---|---|
| run_all.py | corners (default all nine) | op, settle, startup | all (and results_all.json) |
| sweep_loop.py | corners, loads, levels, results name | loop | loop, transition |
| sweep_offset.py | samples (default 40) | offset | offset |
| sweep_op.py | corners, keys | op | none, prints a table |
| devop.py | | devop | devop |
| dcdead.py | corners | dcdead | dcdead |
| faults.py | | fault_ab_final, fault_miller_final | faults |
| balance.py | | no_balance, bal_24.0 to bal_40.0 | balance |
| wiring.py | | loop, par1_NET, par_100f, par_300f | wiring |
| startup_psrr.py | corners | startup_final, psrr_noise | startup_psrr |
| startup_zero.py | `corners` or `nets`, corners | zero, zero/nets | zero, zero_nets |
| reference_loop.py | corners | reference_loop | reference_loop |
| tail_bleed.py | corners | tail_bleed | tail_bleed |
| tiancheck.py | | tiancheck | tiancheck |
| local_loop.py | before cell, after cell | local_loop | local_loop |
| envelope.py | jobs or `read`, benches, corners | envelope | envelope, envelope_BENCHES |
| pm_equation.py | | build/runs/pm_study | pm_equation (written to results/ directly) |
| cost.py | `profile CELL [CORNER]`, `converge CELL BENCH CORNER POINT [SETTING=VALUE ...]`, `converge-all CELL`, `times FOLDER`, `compare BEFORE AFTER CONFIG` | cost/profile, cost/converge | cost_profile_CORNER, cost_converge_..., cost_converge_all, cost_times, cost_compare |

The runner fails a run on any error line of its log. Three studies read such a run anyway, because the failure is
their result: envelope.py records a bench's refusal of a figure, local_loop.py reports an openloop gain that the
bench refused as no figure, and startup_zero.py judges the held operating point of a bare or single-shunt run whose
transient may stop. `envelope.py read` takes every point again from the deck.log files of earlier runs.

The transition file came from

```
python3 -m studies.lcdbuf.sweep_loop ff_m40,sf_m40,ss_m40 1n,10p 1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8,1.9,2.0,2.1,2.2 transition
```

and the loop file from `python3 -m studies.lcdbuf.sweep_loop tt,ss_m40,ss_85,ff_m40,ff_85,sf_m40,sf_85,fs_m40,fs_85`.
The results/ folder holds copies of the short results files that the budget quotes. Its cv.txt came from a C-V study
of the first release, which the characterisation has since replaced (`python -m abbuf.characterise --moscap`), as
it has the gm/ID sweeps.
