# Review table

Each finding of the design review of the plan (DR1 to DR8) and of the second review (cases 1 to 3) is listed with the test or run that covers it now, or with the part that will cover it later.

## Design review of the plan

| finding | covered by | state |
|---|---|---|
| DR1 The loop could not be broken | lcdbuf has the ports VLCD VSS INP INN OUT (tests/test_netlist.py holds the order), and every bench closes the loop outside the cell. The loopgain and dcgain benches put the Tian probe between OUT and INN, and tests/test_benches.py checks both against two-pole stand-ins of known margin and gain. tests/test_dcgain_transfer.py compares the dcgain figure of the schematic at tt with an open-loop DC transfer (134.1 dB against 134.4 dB), and lists as a miss that the open-loop slope is negative there | covered |
| DR2 Both input pairs conduct at 1.1 V | the tail switch MSW steers the tail current between the pairs. tests/test_operating_point.py runs the schematic at ss_m40 and ff_85 with INP at 1.1, 1.65 and 2.2 V, prints both tail voltages and pair currents, and holds which pair conducts and its tail headroom. The pm rows are judged at all three levels and nine corners after extraction | covered |
| DR3 The MOS Miller capacitors shrink when cold | data/moscap_cv.csv (python -m abbuf.characterise --moscap) reproduces the plan's C-V figures at tt and ss_m40 (tests/test_characterise.py). The budget chose PMOS capacitors in accumulation from that sweep, and tests/test_miller_cv.py holds the total Cc at ss_m40, at the node voltages the sizing gives, to the budget's 6.4 pF | covered |
| DR4 The class-AB fault named no device | the fault doubles class_ab_source (MABS, the current source of the PMOS-side diode stack). The budget predicts 2.36 µA to 2.89 µA from the translinear loop, and the [[fault]] class_ab_doubled must fail spec:iq_typ | covered by the sign-off fault run |
| DR5 Halving the Miller capacitor may not fail phase margin | both capacitors share the group miller_cap, which the fault halves. The budget predicts 41° at the worst point, and the [[fault]] miller_halved must fail spec:pm | covered by the sign-off fault run |
| DR6 CI ran past 60 minutes | one whole CI pass timed on 2 cores, with each check's time, in docs/budget.md | covered by the recorded run |
| DR7 make could not fit its budget | each step is a make target of its own (netlist, benches, layout, ringcheck, signoff), and the report after extraction is signoff's spec/values.csv of the same run. The capped scipy refinement is not built yet (abbuf:step:sizing in signoff/pending) | open for the sizing step |
| DR8 Offset, not stability, binds at nanoamp currents | the input pairs run in weak inversion with 160 µm² and 300 µm² of gate, the sinks and top sources at gm/ID near 6 with 100 µm of channel. The budget lists each device's share of σ (1.28 mV at 1.1 V, 1.27 mV at 1.65 V), and docs/budget.md compares it with the offset row's 40 samples after extraction | covered |

## Second review

| case | covered by | state |
|---|---|---|
| 1 Panel switches leave a buffer with almost no load | the project rows pm_light (phase margin, loopgain bench) and ring_light (overshoot of a 20 mV step, step bench) judge the buffer at 10 pF at all nine corners and three levels after extraction, beside the 100 pF to 1 nF rows. tests/test_benches.py checks the step bench's overshoot against hand calculations on two-pole stand-ins, and that a ringing loop gets no figure | fixed |
| 2 Start-up is proved only on a fast ramp | the start-up branch (MSC1 to MSC3, MSS, MSK) conducts until the reference's own mirror outruns it, so it works at DC. The project rows startup_slow (100 ms ramp) and startup_zero (reference gates held at their zero-current state, then released at full VLCD) run at all nine corners | fixed |
| 3 Frame rate and panel load are not set | docs/lcdbias.md states the highest frame rate (64 Hz), the inversion scheme and the panel model for the system benches. lcdbias is not built yet, so the case stands in signoff/pending as lcdbias:step:panel_conditions | not built yet |
