Design review of lcdbuf
=======================

Every finding of the reviews of lcdbuf, and every fault found while building it, has a row below with the test, sign-off row, fault or run that covers it. A row reads covered when such a check holds it, fixed when the cell or the tool was changed and a test holds the change, and open with the issue that will cover it until that issue is in main.

Severity is high for a buffer that oscillates, settles in a wrong DC state or misses a row by a wide margin. It is medium for a figure or a check that cannot be trusted as it stands, and low for a gap in a check that hides no known fault of the cell.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 20 8

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - DR1 The loop could not be broken
     - The first plan gave lcdbuf the ports VLCD, VSS, IN and OUT with the feedback inside. signoff ties ports that share a net in the extracted cell, so a Tian probe had nowhere to go, and the pm and dcgain rows and the Miller fault could not be measured.
     - high
     - The cell has the ports VLCD, VSS, INP, INN and OUT in that order. Every bench closes the loop outside the cell, and the loopgain and dcgain benches place the probe between OUT and INN.
     - tests/test_netlist.py (port order), tests/test_benches.py (both benches against two-pole stand-ins of known margin and gain), tests/test_dcgain_transfer.py (the dcgain figure at tt against the openloop bench's small-signal gain, 159.83 dB and 159.82 dB, and the sign of the open-loop DC transfer)
     - covered
   * - DR2 Both input pairs conduct at 1.1 V
     - With 0.15 V on its tail the NMOS pair is on from about 1.0 V, so both pairs conduct at 1.1 V and 1.65 V. gm doubles and the margin at 1 nF falls to 42° to 55°. At 2.2 V the PMOS tail keeps only 40 mV at ss_m40 and that pair turns off.
     - high
     - The tail switch MSW steers one constant tail current between the pairs. Phase margin is budgeted at the largest gm and the smallest Cc, and the tested range is 1.1 V to 2.2 V.
     - tests/test_operating_point.py (ss_m40 and ff_85 at 1.1 V, 1.65 V and 2.2 V, which pair conducts and its tail headroom), the pm and pm_light rows at three levels and nine corners after extraction
     - covered
   * - DR3 The MOS Miller capacitors shrink when cold
     - The plan sized the capacitors from tt figures (3.8 fF/µm² at 0.8 V). At ss_m40 the same device gives 3.0 fF/µm² at 0.8 V and 1.5 fF/µm² at 0.6 V, which raises ω_u by up to 1.4 times where the margin is tightest.
     - medium
     - Both capacitors are PMOS devices in accumulation, chosen from a C-V sweep at the node voltages that the offset sizing gives, and sized for their smallest total at ss_m40 (6.4 pF in the first release, 3.2 pF since the stability repair halved them).
     - tests/test_characterise.py (the C-V table from ``python -m abbuf.characterise --moscap`` against the plan's figures at tt and ss_m40), tests/test_miller_cv.py (the total Cc at ss_m40 held to 3.2 pF)
     - covered
   * - DR4 The class-AB fault named no device
     - Doubling one floating class-AB transistor raises the output current only 1.5 times, to near 2.2 µA, and doubling a stack diode lowers it, which a max-only row never catches.
     - medium
     - The fault doubles MABS (group class_ab_source), the current source of the PMOS-side diode stack. From I_q = k (I_sp² + I_sn²)/I_F the budget predicts 3.1 µA to 3.3 µA for the present cell, and the fault run of the clean-clone pass of commit 591d83c on 2026-12-20 gave 3.00 µA to 3.13 µA.
     - the fault class_ab_doubled, which must fail spec:iq_typ in the sign-off run
     - covered
   * - DR5 Halving the Miller capacitor may not fail phase margin
     - With cascoded Miller compensation a three-node model gave 85° to 90° at 100 pF and 1 nF, and halving one of the two capacitors moved the margin by 4° at most.
     - medium
     - Both cascoded capacitors are in the group miller_cap, which the fault halves, leaving the small direct pair. The budget predicts 32.8° at the present worst point with the fault, and the fault run of the clean-clone pass of commit 591d83c gave 22.5°.
     - the fault miller_halved, which must fail spec:pm in the sign-off run
     - covered
   * - DR6 CI ran past 60 minutes
     - The CI budget left out the faults, each of which re-runs its row in a copy. The a-and-N fault and the pm and offset faults brought a pass to 70 to 76 minutes on 2 cores.
     - medium
     - signoff runs with -j set to the core count, and the time record counts every fault. The system benches of lcdbias are timed under DR14.
     - the CI time record (CI time on two cores), whose last pass on 2 cores (fcedd91, fresh clone) took 2652 s with the time of each check, after 4607 s at 6572ab7 and 1156 s for the first release
     - covered
   * - DR7 make could not fit its budget (steps and report)
     - Reporting every row before and after extraction takes two passes, and a four-variable refinement at 26 simulations an evaluation takes hours.
     - medium
     - Every step is a make target of its own (netlist, benches, layout, ringcheck, signoff), and the report after extraction is spec/values.csv of the same sign-off run as CI.
     - the make targets, and the sign-off run of CI
     - covered
   * - DR7 make could not fit its budget (refinement)
     - The same four-variable refinement, which would take hours inside make all.
     - medium
     - The refinement is capped at 40 evaluations on the binding points only, 14 runs each, with the runs of one evaluation sharing the cores. Its run of 2026-12-21 stopped after 29 evaluations, when COBYQA reached its final trust radius, and took about 12 minutes on four to six cores. make all runs every step from a clean checkout and took 103.3 minutes on 2 cores (b15872b), because its two sign-off runs alone take 50 to 58 minutes there, so make all cannot fit 60 minutes.
     - tests/test_refine.py (evaluation 41 is never run, and a budget of 5 stops at 5), the CI time record (make all on 2 cores), abbuf:step:make_all in signoff/pending
     - open
   * - DR8 Offset, not stability, binds at nanoamp currents
     - A prototype on about 1 µA held 64° to 89° at 1 nF, but 30 mismatch samples gave σ = 7.8 mV (3σ = 23 mV against 11 mV). Its 40 nA folding sinks had 3.4 times the gm of the input pair, so their mismatch dominated.
     - high
     - The input pairs run in weak inversion with 160 µm² and 300 µm² of gate, and the sinks and top sources run as long stacks of 700 µm² and 320 µm² (gm/ID near 10 as whole stacks, for the headroom of DR17). The budget sums each device's share of σ (0.95 mV at 1.1 V and 0.97 mV at 1.65 V before the stability repair, 1.65 mV and 1.75 mV with its 0.4 times smaller input gm).
     - the offset row (40 samples after extraction), compared with the hand sum in the lcdbuf budget (Offset)
     - covered

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 20 8

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - Case 1 Panel switches leave a buffer with almost no load
     - When the display pattern connects nothing to a level, its buffer drives only wiring and open switches, far below the 100 pF to 1 nF of the locked rows.
     - high
     - The project rows pm_light (phase margin) and ring_light (overshoot of a 20 mV step) judge the buffer at 10 pF. DR9 showed that both pass while a buffer released from a pulled output oscillates, so the release row of DR9 completes the fix.
     - pm_light and ring_light at nine corners and three levels after extraction, tests/test_benches.py (overshoot against hand calculations on two-pole stand-ins, and no figure for a ringing loop), and issue 7 for the release
     - open
   * - Case 2 Start-up is proved only on a fast ramp
     - A self-biased reference that starts on a fast VLCD ramp can stay at zero current on a slow ramp or when the supply is already up.
     - high
     - The start-up branch (MSC1 to MSC3, MSS, MSK) conducts until the reference's own mirror outruns it, so it works at DC.
     - the project rows startup_slow (100 ms ramp) and startup_zero (reference gates held at their zero-current state, then released at full VLCD) at nine corners, and the fault startup_kick_removed, which must fail spec:startup_zero
     - fixed
   * - Case 3 Frame rate and panel load are not set
     - The ratio error depends as much on the drive as on the buffers. A buffer that takes 1 ms to reverse a pixel loses about 18% of the ratio at 64 Hz with inversion inside each slot, and under 2% at 8 Hz.
     - medium
     - The bias generator's conditions (System benches) fix the highest frame rate (64 Hz), line inversion inside every COM slot, 1 nF per pixel and 10 kΩ in each line.
     - the system benches system_n4a3 and system_n3a2 (templates/bench/system.sp.j2 with the drive schedule of abbuf.panel), the rows ratio_n4a3 and ratio_n3a2 at nine corners after extraction, tests/test_panel.py (the schedule's ideal rms against abbuf.lcd)
     - fixed (issue 10)

Review of the revised plan and of the signed-off cell
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 20 8

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - DR9 The released buffer oscillates
     - With 2 pF on OUT the schematic oscillates from rail to rail after a 20 mV step at tt. At fs_m40 the extracted cell keeps oscillating after OUT is pulled for 20 µs, from 0 V to 3.24 V at 10 pF and 1.4 V peak to peak at 100 pF. pm_light and ring_light pass, because they take a small step from the quiescent point.
     - high
     - The oscillating loop is repaired at its cause (DR10). The project row release pulls OUT to each rail through 10 kΩ for 20 µs and releases it at 2 pF, 10 pF and 100 pF, and asks for the 1% band within 2 ms and at most 2 mV peak to peak over the last 200 µs of 3 ms. On the first cell the bench refused the point fs_m40, 10 pF, pulled to VSS, with 2420 mV peak to peak at the end (schematic). The refinement's binding points follow in issue 9.
     - the release row at every corner after extraction, on the grid that the envelope study chose, and tests/test_recovery.py (the bench on stand-ins against hand calculations, a ring of 1.8 mV and 2.2 mV either side of the limit); issue 9 (the binding points)
     - fixed (issue 7)
   * - DR10 The buffer oscillates while it carries output current
     - Every stability row is taken at zero output current, while each panel transition drives up to about 330 µA. On the extracted cell at tt with 100 pF, 5 µA or 20 µA sunk by OUT lets an oscillation grow to 1.6 V peak to peak, and 50 µA to 300 µA oscillate at tt and fs_m40 in either direction. A 1 nF capacitor at 3.3 V joined through 10 kΩ to OUT at 1.1 V makes it ring at 0.7 MHz to 0.8 MHz for 40 µs, down to 0.23 V.
     - high
     - The loop that oscillated is the cascoded Miller loop around each output device (OUT, Miller capacitor, cascode source, cascode, output gate). A load current raises the output device's gm by up to 60 times, and the loop's pole pair turns into a resonance whose peak in the outer loop gain grows with gm_out and falls with the load. The repair halves the cascoded capacitors and the input gm, adds a small direct Miller capacitor from OUT to each output gate, which holds the gate with a one-pole loop of its own at high current, and enlarges the output devices so that they carry 330 µA at every level and corner. The project rows pm_load (at least 45°), gain_margin (at most −10 dB) and panel_switch (1 nF at a rail through 10 kΩ, back within 1% in 100 µs) run at every corner after extraction, on grids chosen from a full sweep of the schematic (studies/lcdbuf/envelope.py, 1620 loop-gain points).
     - the rows pm_load, gain_margin and panel_switch, studies/lcdbuf/results/envelope_loopgain_openloop.txt and envelope_release_panel_switch.txt, tests/test_envelope.py
     - fixed (issue 7)
   * - DR11 The phase-margin bench passes an unstable loop
     - At tt with 2 pF the loop gain rises again to +6.1 dB at 1.41 MHz after its first crossing. The bench reads the last crossing and prints 197.7°, which passes.
     - high
     - The loopgain bench reports the margin at every crossing and refuses a margin outside 0° to 180°, a loop gain that returns above 0 dB (also between two sweep points, found by a second sweep around the highest point) and a reading whose operating point has OUT away from INP. A gain_margin row (at most −10 dB) is added, and the refinement counts a refused reading as infeasible.
     - tests/test_benches.py (a resonant stand-in whose peak of +0.5 dB lies on a sweep point or between two is refused, and one of −0.5 dB passes; margins of −2° and 182° are refused; the shelf stand-in that rises through 0 dB again is refused in either order; a reading with OUT more than 20 mV from INP is refused). On the first cell the bench refuses the DR11 point and prints gain_margin_db = +5.3 dB. Issue 9 (the refinement).
     - fixed (issue 7)
   * - DR12 The ratio passes while the levels oscillate
     - A reduced system bench at 1/3 duty and 1/2 bias gave a ratio error of −0.63% at tt while both levels swung from −0.13 V to 2.58 V in every released half-slot. At 1/4 duty a COM edge pulled V1 to −0.44 V with the ratio still passing.
     - high
     - Each system bench also prints each level's largest deviation from its tap over the last quarter of every half-slot, connected and released, with project rows on it (at most 11 mV, the buffer's offset bound). Both modes also run a third frame with every segment lit, which leaves a level released.
     - the rows level_connected_*, level_released_*, lit_connected_* and lit_released_* of signoff/lcdbias.toml at nine corners after extraction; tests/test_lcdbias_benches.py (a 12 mV error of V2 from the lit frame on lands in V2's lit figures alone, an error only in V2's released windows lands in its released figure alone, the worse level is picked in either order, 11.5 mV is read as 11.5 mV); studies/lcdbias/results/unrepaired_tt.txt and unrepaired_fs_m40.txt, where the cell before the stability repair did not ring in this panel: its system_n3a2 levels stayed within 1 mV over the last quarters (0.30% ratio error), and its system_n4a3 run stopped with a timestep too small at the committed settings, which fails the row as not measured. A ringing level is therefore shown to fail the rows only by the stand-in tests
     - fixed (issue 10)
   * - DR13 The a-and-N fault escapes through the import path
     - A post script started as ``python3 benches/X.py`` imports the package installed from the checkout, not signoff's patched copy. The ratio function also refuses a non-integer N, so an exchange that hands a = 2.0 to N raises an error, which counts as no catch.
     - medium
     - The benches step renders abbuf.lcd's ratio into each system deck (``let ratio_theory``), so the fault's build (``make benches``) carries a patched module into the decks, and no post script is used. Both a and N reach the ratio as whole numbers, so the exchange gives √5 = 2.236 instead of √3 = 1.732 and no error. By hand, an ideal cell's ratio of √3 is then 1 − 1.732/2.236 = 22.5% off, and the measured 1.7372 of the extracted cell 1 − 1.7372/2.2361 = 22.31% off, against the 2% bound.
     - the fault ratio_swapped (tests/faults/ratio_swapped.patch), which must fail spec:ratio_n3a2 and failed it at all nine corners with 22.31% in the 2-core CI pass of 29fde52; tests/test_lcdbias_benches.py (the patch applied to a copy, whose own benches step writes 2.236068 into system_n3a2 and 1.732051 into system_n4a3)
     - fixed (issue 10)
   * - DR14 CI runs past 60 minutes once lcdbias is in
     - System transients at a 1 µs largest step took 149 s to 295 s each on the schematic. Eighteen runs for the two modes and nine for the fault come to 53 minutes on 2 cores, and extraction roughly doubles that.
     - medium
     - The largest step (40 µs) and trtol (3) come from a recorded convergence run on the extracted cell against a quarter of the step at trtol = 1, and KLU, which gave Sparse 1.3's figures, solves the matrix that the extraction's coupling capacitors fill. The all-lit pattern is the third frame of each run, not a run of its own. The drive conditions are not shortened. An extracted system run takes about 80 s (1/4 duty) and 55 s (1/3 duty), against 183 s at the first settings, and the 2-core CI pass of 29fde52 took 3400 s (56.7 minutes) with both blocks.
     - studies/lcdbias/results/converge.txt, the CI time record (Alone on two cores, With lcdbias)
     - fixed (issue 10); a 2-core pass of 8e769a8 with nothing beside it took 46.5 minutes, under the 50-minute aim
   * - DR15 Devices outside the model's fitted range
     - The kit's hv MOS parameter file gives a valid range of L = 0.45 µm to 10 µm (NMOS), 0.40 µm to 10 µm (PMOS) and W = 0.30 µm to 10 µm. The cell drew gates of 20 µm to 80 µm and MOS capacitors of L = 30 µm, and the gm/ID tables held rows at 20 µm and 50 µm, so the offset, gm/ID and capacitance figures rested on an unfitted extrapolation.
     - medium
     - abbuf.netlist draws every gate longer than 10 µm as a series stack of equal devices of at most 10 µm and refuses a stacked MOS capacitor, so the capacitors are drawn with L = 10 µm and twelve fingers. The bias devices whose matching does not matter were resized to one gate of at most 10 µm. The gm/ID tables stop at L = 10 µm.
     - tests/test_netlist.py (10 µm passes, 10.01 µm and 0.29 µm of finger width fail), tests/test_lookup.py (a point past 10 µm is refused)
     - fixed (issue 6)
   * - DR16 The open-loop gain is negative
     - MABN has about 2 V across it, and its impact-ionisation current to the substrate closes a local positive loop at xb and yb with a loop gain of 1.58 at tt and 1.93 at ff_m40. The open-loop DC gain is negative at tt and several cold corners, so the amplifier has more than one DC state.
     - high
     - A cascode (MABNC, and MFNC in the mirror branch) stands on MABN's drain, with its gate on abp, one PMOS diode drop below VLCD, so that the two devices share the voltage at every corner. With impact ionisation switched off in a copy of the models, the local loop gain T = 1 − A0/A falls from 16 to 37 on the first cell to −0.006 to 0.105 on the repaired one. A first try that took the cascode gate from a third NMOS diode left MABNC with 1.67 V at ff_85, where the gain stayed negative. The project row open_loop_gain (openloop bench, the small-signal DC gain at the open-loop operating point, at least 3162 V/V) runs at every corner and level.
     - the row open_loop_gain, tests/test_dcgain_transfer.py (the DC transfer now rises at tt, and the dcgain figure agrees with gain_vv within 0.01 dB), tests/test_openloop.py, studies/lcdbuf/results/local_loop.txt
     - fixed (issue 7)
   * - DR17 Cascodes near triode
     - The NMOS cascodes MCNA and MCNB behind the Miller capacitors had 0.15 V to 0.18 V across them at gm/ID near 6, so the node that the Miller current returns to was a weaker virtual ground than the budget assumes. The first report also found MCNB 80 mV inside triode at every point, the PMOS cascodes up to 48 mV inside triode at the 85 °C corners, and the bottom sinks short of 50 mV at five corners.
     - medium
     - abbuf.oppoint writes the operating-point report (doc/lcdbuf-oppoint.md) at every corner and level, and fails on a device meant to saturate with less than 50 mV of V_DS − V_DSAT. The NMOS cascodes take their gate from a bias leg of their own (MCNS, MCND) and run in weak inversion, the top sources and bottom sinks run at higher gm/ID with more area, and the output devices run at four times the current density, which lifts both output gates by about 50 mV. The smallest margin is 61 mV (MSNB_1 at ff_85, 1.1 V).
     - ``make oppoint`` in CI, tests/test_oppoint.py
     - fixed (issue 6)
   * - DR18 lcdbias would take CI to about 100 minutes on 2 cores
     - lcdbuf alone took 76.8 minutes on 2 cores at 6572ab7 (4607 s, with 3751 s of spec runs), and lcdbias adds about 35 CPU-minutes of system benches, so a pass with both blocks would land near 100 minutes against the workplace's 120.
     - medium
     - The sign-off cost work came before lcdbias. The loopgain bench reads its crossings with vector operations and takes its level from the first sweep's own operating point, the transients take their largest steps from recorded convergence runs and interpolate the exit from the band, the release and panel tails are paced by two quadrature sines instead of breakpoints, pm_load and gain_margin_1n share the pm row's zero-current runs, and the unit tests run on one worker a core. The spec runs of one lcdbuf sign-off fell from 7703 to 3858 CPU-seconds, with every row's worst figure within 1% except release, which was read to its 1 µs step before. lcdbias's estimated 35 CPU-minutes would still bring a pass with both blocks to about 62 minutes.
     - the CI time record (Sign-off cost), the fresh-clone pass of fcedd91 on 2 cores in 2652 s (44.2 minutes), studies/lcdbuf/results/cost_*.txt
     - fixed (issues 15 and 10): with lcdbias the 2-core pass of 29fde52 took 3400 s (56.7 minutes), within the 60-minute limit, and lcdbias's sign-off took about 1 100 s of it
   * - DR19 Cheaper bench settings were checked only on stable responses
     - A coarser step or a thinner sweep could lose the ripple, overshoot or gain peak that caught DR9, DR10 and DR11 while no row of the repaired cell moved. At the settings committed before this review the loopgain bench read the gain peak of the cell before the stability repair as 27.4 dB, where four times the density gives 35.2 dB.
     - medium
     - Every new setting was held to a run four times finer at its row's worst point after extraction, within 1% (or 0.5° and 0.5 dB). The loopgain bench closes in on a narrow peak with up to three zoom rounds. The cell before the stability repair is kept as tests/fixtures/lcdbuf_9faf225.spice: its loop-gain peak (35.18 dB near 1.587 MHz at ss_m40, 2.2 V, 100 pF, 50 µA sourced) and its release ring (fs_m40, 10 pF, 2470 mV peak to peak over a 300 µs window) give the same refusals and figures at the committed settings as at four times finer ones.
     - tests/test_unrepaired_cell.py (the peak, and the ring in a 60 µs window, since each simulated microsecond of the ring costs about a second), tests/test_benches.py (zoom rounds on a peak of Q near 250 and 370), tests/test_recovery.py (a 5.7 MHz ring read at 0.9 to 1 of its height), studies/lcdbuf/results/cost_converge.txt
     - fixed (issue 15)

Findings made while building
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 20 8

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - Ring check and floating dummies
     - The ring check accepted a dummy whose single net floats.
     - low
     - The ring check requires the gate, source and drain of every dummy to reach a rail.
     - tests/test_ringcheck.py, with a planted floating-dummy case made by the project's own layout generator
     - fixed (issue 6)
   * - Stacked gates and the DC operating point
     - With every long gate cut into 10 µm stacks and the first release's bias legs kept, ngspice's operating point at 14 of 27 corner and level points either failed or settled on points that break Kirchhoff's current law, with OUT between 0 V and 0.9 V. On the repaired cell, eight settling and start-up transients of the first sign-off run stopped with a timestep too small.
     - high
     - The reference family (MRP1, MRP2, MTP, MABNS, MCNS) is drawn with one 10 µm gate, and diodes replace the long stacks wherever matching does not matter, which leaves 43 stacked segments. The settling and start-up benches run at reltol = 1e-4, at which all eight transients complete. An operating point that lands elsewhere than the follower's own is refused by abbuf.oppoint.
     - the signoff run of every row, abbuf.oppoint (OUT within 20 mV of INP at all 27 points)
     - fixed (issue 6)
   * - The output devices could not carry a panel edge's current
     - The first cell's MOP (7/2) and MON (3.5/2) could not hold OUT with 330 µA drawn or sunk. With 330 µA drawn at tt the operating point put OUT at −0.87 V, and 92 of the 108 sourcing points at 330 µA of the envelope sweep failed the same way.
     - high
     - MOP is 21/2 in three fingers and MON 8/2, with the class-AB diodes widened (1.5/3 and 0.65/3) so that the quiescent current stays near 1.1 µA in each output device at tt. At ss_85 and ss_m40 OUT holds with 330 µA either way, with xb down to 0.86 V and yb up to 2.08 V.
     - the row pm_load at ±330 µA (a reading with OUT away from INP is refused), the envelope study
     - fixed (issue 7)
   * - A loop-gain reading at the wrong operating point
     - With a steady current source on OUT, ngspice settled at ss_m40, 1.1 V, 100 µA and 330 µA drawn, on a state with OUT at −0.16 V to −0.34 V, and the bench printed a phase margin for it.
     - medium
     - The loopgain bench starts OUT at INP with a .nodeset, and refuses a reading whose OUT lies more than 20 mV from INP.
     - tests/test_benches.py (19 µA passes and 21 µA fails, either way, on a stand-in whose OUT moves by about 1 kΩ times the load current)
     - fixed (issue 7)
   * - The open-loop gain beyond what a DC sweep resolves
     - At 1e8 V/V the ngspice solution at OUT wanders by about a millivolt between the points of a DC sweep, so sweeps in 20 pV steps gave slopes from 1.1e8 to 1.4e8 V/V and halves that disagreed, and the openloop bench as first written refused every point of the repaired cell.
     - medium
     - The openloop bench reads gain_vv with ngspice's small-signal transfer at the open-loop operating point and refuses a point whose OUT lies more than 100 mV from the closed-loop output. On the first cell at tt, 1.65 V it gave −7.09e6 V/V against −7.107e6 V/V from the DC sweep.
     - tests/test_openloop.py (stand-ins of ±3100 V/V to ±1e9 V/V, a local loop that turns the sign, the 100 mV limit either way), tests/test_dcgain_transfer.py
     - fixed (issue 7)
   * - Metal1 area of a 0.4 µm finger
     - With the tail source at 0.4/10 the generator's contact columns carried 0.26 µm of Metal1, 0.078 µm² against the 0.09 µm² of M1.d, and DRC failed twice.
     - low
     - abbuf.layout takes the column as 140 nm shorter than the finger (measured on the generated device), so fingers up to 0.43 µm get the pads.
     - tests/test_layout.py (0.43 µm gets pads, 0.44 µm none), the drc check
     - fixed (issue 7)
   * - Seven ngspice runners and three corner tables
     - The package, its tests and its studies started ngspice in seven places, each with its own .spiceinit copy and environment, and three files held their own table of corners. One runner did not scan its log for errors, so a run that printed an error line and some figures passed.
     - medium
     - abbuf.ngspice is the one runner: a run folder of its own, the kit's .spiceinit with one thread, PDK set to the kit, and a failure on any error line, on a missing figure and on a garbled one. abbuf.kit reads the corners from the limits file and the fitted ranges and A_VT from the kit's own files.
     - tests/test_ngspice.py (error line, allowed error, missing and garbled figure, non-zero exit, missing ngspice, PDK forced to the kit, and a scan of abbuf/, tests/ and studies/ for any other start of ngspice), tests/test_kit.py
     - fixed (issue 8)
   * - ID/W depends on the finger width
     - The gm/ID tables were swept at one finger of 1 µm. A look-up at 4 µm against a direct operating point of a device drawn 3 µm wide missed ID/W by +11.7% (NMOS, gm/ID = 25) and −15.4% (PMOS at ss_m40), because the kit's model scales ID with the finger width unevenly.
     - medium
     - abbuf.characterise sweeps fingers of 0.3, 0.5, 1, 2, 5 and 10 µm, and the look-up interpolates in log W between them at the drawn finger width. Three points of the NMOS at L = 0.8 µm still miss by 6% to 14%, because its ID/W changes unevenly between 1 µm and 5 µm; sizing draws no NMOS shorter than 2 µm.
     - tests/test_lookup_against_op.py (weak, moderate and strong points of both devices at tt and ss_m40, each drawn in one and in two fingers of 3 µm, with the three misses listed)
     - fixed (issue 8), three listed misses
   * - The phase-margin model left out the bottom mirror
     - The three-node model of the cascoded Miller loop predicted about 85° at ss_m40, 2.2 V, 1 nF, where the loopgain bench measures 55.1° on the schematic. The sink stacks put about 4.2 pF of gate on ya, so the mirror's pole sits near 38 kHz, under twice f_u, and the balance capacitor adds a pole on fa.
     - medium
     - abbuf.sizing solves the three nodes exactly, with the direct pair as a bridge from OUT to the output gates, and multiplies by the branch factor of the mirror and the folding node (studies/lcdbuf/pm_equation.py, whose removal runs attribute 13° to the mirror, 3° to MCB and 7° to the direct pair). It reads 1.8° to 3.5° high on the signed-off schematic and 7.8° high with the Miller capacitors halved, so the sizing's 60° target leaves about 5° for the rest.
     - tests/test_sizing.py (the loop equation against the study's terms, 58.6° and 72.7°), studies/lcdbuf/results/pm_equation.txt
     - fixed (issue 8), residual stated
   * - Two benches stop on a cell of other sizes
     - On the cell of the equation sizes the startup_zero bench stopped with a timestep too small at tt, ff_m40, sf_m40 and fs_m40, and in an earlier run the settle bench at fs_m40, while the signed-off cell ran at every corner. Both benches ran at reltol = 1e-4 alone, where the start-up benches also take abstol = 1e-15 and trtol = 1.
     - medium
     - Both templates take the same three options. The equation cell then runs at all nine corners, and the signed-off cell's figures move by less than 0.1%.
     - the settle and startup_zero rows of every sign-off run, doc/sizing-comparison.md
     - fixed (issue 8)
   * - A single zoom under-read a narrow loop-gain peak
     - On the cell before the stability repair (ss_m40, 2.2 V, 100 pF, 50 µA sourced) the loopgain bench read the gain peak as 27.4 dB, where four times the sweep density and zoom points gave 35.2 dB. The peak is narrower than the zoom's spacing of 0.26% of its frequency. Both readings refused the margin, but the gain margin printed was 7.8 dB low.
     - medium
     - The bench closes in with up to three zoom rounds while the highest point stands more than 0.05 dB above both its neighbours. It reads 35.182 dB at the committed settings and at four times finer ones, and needs one round on the repaired cell.
     - tests/test_benches.py (stand-in peaks of Q near 250 and 370 read within 0.05 dB, which one round misses by 0.2 dB and 0.44 dB), tests/test_unrepaired_cell.py
     - fixed (issue 15)
   * - A recovery time was read to the step
     - The release, panel_switch, settle and start-up benches took the time of the last sample outside the band, so the figure sat up to one largest step short of the exit. At the release row's worst point the bench read 49.21 µs at its 1 µs step and 49.55 µs at a quarter of it.
     - low
     - The exit is interpolated between the last sample outside the band and the next on the distance to the band. The release time is 49.725 µs at the committed 4 µs step and 49.689 µs at 1 µs.
     - tests/test_benches.py and tests/test_recovery.py (the stand-ins' hand-calculated times), studies/lcdbuf/results/cost_converge.txt
     - fixed (issue 15)
   * - An operating point can stop short of the cell's state
     - At tt, 1.65 V on the extracted cell, an operating point started from the node voltages that gmin stepping finds converged in 13 iterations onto a point with 2.33 µA from VLCD, ref_n at 0.72 V and tail_n at 1.97 V, against 1.55 µA, 0.59 V and 0.95 V. Started the same way at reltol = 1e-6 and abstol = 1e-15 it reached the gmin-stepping state in 17 iterations, and a transient from the short point returned to that state. The short point is therefore no second state of the cell, but the place where ngspice's convergence test is met first at the default tolerances (reltol = 1e-3, abstol = 1e-12) on nodes that carry nanoamps. These runs were made with decks edited by hand from the loopgain bench's run, which are not committed. With KLU in place of Sparse 1.3 the offset bench gave −0.355 mV against −0.0007 mV at tt, 1.1 V on the extracted cell (a deck from the bench template with one options line added, not committed), another sign of the same loose convergence, so lcdbuf's benches keep Sparse 1.3. lcdbias's benches use KLU, where both solvers gave the same figures to five digits.
     - medium
     - None yet. The DC and AC benches keep gmin stepping from ngspice's own start, which reaches the same state at every point checked, and none sets a nodeset beyond OUT's. A bench that started its operating point elsewhere, for example to save the gmin stepping that takes most of a loop-gain run, would have to tighten its tolerances first.
     - the CI time record (Where a sign-off run's time went)
     - open
   * - The system benches stop at ngspice's default truncation tolerance, and on the schematic
     - At 40 µs, reltol = 1e-4 and the default trtol of 7, five of the eighteen system runs on the schematic stopped with a timestep too small, each at a ladder node (u1_1, u2_7, tap_13) or at a buffer input, at a half-slot boundary. Capacitors of 1 pF on the taps did not prevent it, nor did itl4 = 40. At the committed settings (trtol = 3 and KLU) every extracted run of three sign-off runs ran, but on the schematic four of the eighteen (system_n4a3 at tt, ff_m40 and sf_m40, system_n3a2 at ss_m40) stopped the same way within their first 5 µs, before any switch moves, so from the operating point that KLU found.
     - medium
     - The benches run at trtol = 3 with KLU, where all eighteen runs on the extracted cell ran at the nine corners, and the fault's nine with them. The figures agree with a quarter of the step at trtol = 1 within 0.003 percentage points of ratio and 0.011 mV of level deviation. On the schematic, system_n4a3 at tt still stopped at 5 860 µs at tap_13 with the refined lcdbuf, also with Sparse 1.3, and ran at trtol = 1, which took 14% longer on the extracted cell. The benches now add cshunt = 1e-15, 1 fF from every node to ground, which the schematic lacks as wiring. With it the schematic run at tt ran, and the extracted run at tt gave 0.2615% against 0.2607% in 15% less time (one run each, four at a time on four cores). The convergence run with cshunt held every figure within tolerance but the connected deviation of V2 in system_n3a2 at ss_m40, 0.332 mV at the finer settings against 0.0147 mV, which three other settings did not repeat (lcdbias, the bias generator, section Bench settings).
     - every system run of the schematic pass (make schematic) and of each sign-off run; tests/test_lcdbias_benches.py (the schematic run at tt); studies/lcdbias/results/converge.txt
     - fixed (issue 9); the one figure outside its tolerance is open
   * - Two more benches hung or stopped on the schematic only
     - The first whole schematic pass of make all (commit 4b79837) stopped at two benches that sign-off had only run after extraction. half_switch at tt and ss_m40 was still running after 22 minutes, against 14 s after extraction, and startup_slow at ss_m40 stopped at 34.5 ms of its ramp with a timestep too small at inp.
     - medium
     - Both benches add cshunt = 1e-15, as the system benches do. On the schematic half_switch then took 10 s at tt and at ss_m40 and startup_slow ran at ss_m40. After extraction t_half_us at tt moved from 189.465 µs to 189.458 µs, and out_err_pct of startup_slow at ss_m40 stayed 9.09e-5%. A stand-in test of half_switch, whose ideal V1 steps in 10 ns, stops with cshunt and runs without it.
     - the schematic pass of make all (make schematic), every sign-off run; tests/test_lcdbias_benches.py
     - fixed (issue 9)
   * - bias_op took ngspice's transient fallback as an operating point
     - With KLU, bias_op on the schematic read cell_iq 13.6 µA and a level error of −1373 mV at sf_m40 with the hand lcdbuf, and 22.4 µA and −355 mV at ff_85 with the refined one. At the second point the gmin and source stepping failed, and ngspice took the state after its default 10 µs transient (optran) as the operating point. A transient from that point stopped at 32 µs with a timestep too small. With Sparse 1.3 the same point converged to 3.18 µA and V1 within 0.06 mV of its tap, and the extracted runs of every sign-off had converged without the fallback.
     - medium
     - bias_op solves with Sparse 1.3 again, which costs about 95 s of a 2-core pass (the CI time record). ngspice still falls back to its transient silently when both steppings fail, and no bench checks for it.
     - the rows cell_iq and level_error on the schematic (make schematic) and after extraction
     - fixed (issue 9); the silent fallback is open
   * - The refined cell lets the class-AB fault escape
     - The refinement spent the supply-current margin mostly on the class-AB current (0.6 of the equation cell's). On the refined cell, class_ab_doubled raised iq_typ from 0.941 µA to 1.475 µA, under the 2 µA bound, while every row of the specification was met after extraction.
     - medium
     - None in the design, which is never changed to catch a fault, and the lock admits no lcdbuf item on the pending list. The refined sizes stay in sizing/lcdbuf.refined.sizes.toml and the hand sizes stay signed off, until the plan settles the fault (Refinement of the equation sizes, section The planted faults). The refinement's log now gives each fault of the sizes on the chosen cell.
     - abbuf:step:sizing in signoff/pending, sizing/lcdbuf.log.md (planted faults on the chosen sizes)
     - open
   * - HALF's logic level was undocumented
     - HALF at 1.2 V, tt, extracted: 1/3-bias levels (550 mV off), 66.9 µA.
     - medium
     - Both port tables name HALF a VLCD-level input.
     - port tables of lcdbias (Ports) and lcdbias, the bias generator
     - fixed (issue 31)
   * - Metal3 lanes 0.22 µm beside a wide lane (M3.e)
     - The lcdbias layout of d3945fd had a Metal3 lane 0.22 µm from a lane wider than 0.39 µm, over more than 1 µm, in two places, against the 0.24 µm of M3.e: between the two 3 µm supply lanes, and between a 1 µm output lane and the supply lane above it. signoff's drc passed it, because the kit's KLayout deck checks Mn.e as the separation of the metal from its own wide part, with KLayout's default shielding, and the wide line's own edge shields each such pair.
     - medium
     - abbuf.lcdbias_layout puts 0.24 µm between two lanes where either is wider than 0.39 µm. The deck's blind spot is the kit's and stays: signoff's drc would not report such a place in either cell.
     - tests/test_lcdbias_layout.py (stack() at 0.39 µm and 0.395 µm, the wide lane above and below, and every pair of lanes of the plan that run side by side)
     - fixed (issue 34)
