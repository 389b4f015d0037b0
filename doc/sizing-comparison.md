# Equation sizes against the signed-off sizes

`python -m abbuf.sizing specs/lcdbuf.toml` sizes lcdbuf from the specification file, the gm/ID tables and the C-V table alone, and writes sizing/lcdbuf.equation.sizes.toml with the log sizing/lcdbuf.log.md. The signed-off sizes in sizing/lcdbuf.sizes.toml are still the hand sizes of the first releases, and they stay so until a refinement of the equation sizes signs off. The refinement and the reason its cell is not yet signed off are in Refinement of the equation sizes. This page sets the two cells side by side, group by group and row by row.

## How the comparison was run

Both cells were simulated as schematics with `signoff sim -j 3 signoff/lcdbuf.toml BENCH --schematic` for each of the 14 benches of signoff/lcdbuf.toml, at every corner and at every point of every row, on 2026-12-20. Each cell ran in a copy of the working tree of commit 3fdecbb under /tmp, one with the signed-off sizes and one with the equation sizes copied over sizing/lcdbuf.sizes.toml, each with `make netlist benches` first. `make compare-sizes` runs the same steps in copies under build/compare/. The figures below are each row's worst value as signoff printed it, and the printed row lines, with those of the runs below, are kept as studies/lcdbuf/results/compare_equation_rows.txt and compare_signed_rows.txt. No extraction was run for the equation cell. Its layout, drawn by `make layout` in the same copy, passed DRC and LVS (`signoff run -j 2 signoff/lcdbuf.toml --only drc,lvs`) and the project's ring check (`make ringcheck`), and the area row is taken from that run.

## Sizes

Sizes are W/L in µm, with the finger count where it is more than one.

| group | signed-off | equation | why they differ |
|---|---|---|---|
| ref_mirror | 1/10 | 0.88/10 | the equation cell runs on 37 nA at tt against 42 nA, because its output stage takes 70% of the 1.2 µA target |
| ref_diode | 1/4 | 0.86/4 | as ref_mirror |
| ref_wide | 8/4 | 6.88/4 | K = 8 in both |
| ref_triode | 0.3/48 | 0.3/56 | solved for 37 nA with g_ch = n · gm at the same V_GS |
| startup_chain, startup_sense, startup_kick | 0.3/10, 2/4, 1/4 | the same | design rule |
| casp_source | 0.67/4 | 0.57/4 | 0.67 of the reference at the finger width drawn |
| casp_diode | 0.3/40 | 0.3/22 | fb is put midway between its two saturation bounds at ff_85; the hand diode sits nearer the cascode's bound |
| casn_source | 1/10 | 0.88/10 | as ref_mirror |
| casn_diode | 0.3/55 | 0.3/27 | as casp_diode, for gb |
| tail_source | 0.4/10 | 0.37/10 | a tail of 0.52 times the reference, set by the offset target |
| input_p | 30/10, ng 3 | 12/10, ng 2 | 20% of the offset variance at 5 mV (3σ); the hand pair is larger for noise, which no equation here asks for |
| input_n | 16/10, ng 2 | 18/10, ng 2 | as input_p, with the NMOS A_VT |
| tail_switch, tail_mirror | 1/10 | 0.88/10 | unit devices of the reference mirror |
| tail_bleed | 0.3/10 | 0.3/10 | design rule |
| top_source | 8/40 | 9.8/50 | twice the reference, 2.5% of the area limit |
| bottom_sink | 7/100 | 7.3/110 | gm/ID = 10 as a whole stack, 5% of the area limit |
| cascode_p | 4/4 | 3.55/4 | gm/ID = 17 at twice the reference |
| cascode_n | 2/2 | 1.54/2 | gm/ID = 23 at twice the reference |
| class_ab_p | 2/2 | 1.83/2 | gm/ID = 20 at half the floating pair's current |
| class_ab_n, class_ab_cascode | 1/2 | 1.85/2 | gm/ID = 26 at half the floating pair's current, where the hand cell lets MABN carry less than MABP |
| ab_diode_p | 1.5/3 | 2.16/3 | the loop of gate voltages from the tables for 840 nA in each output device |
| ab_diode_n | 0.65/3 | 0.9/3 | as ab_diode_p |
| class_ab_source, ab_source_n | 0.83/4, 0.83/10 | 0.71/4, 0.7/10 | 0.83 of the reference at the finger width drawn |
| output_p | 21/2, ng 3 | 33/2, ng 4 | 330 µA at 2.0 V of gate drive (the top of the tables) at ss_85; the hand device counts on 2.4 V |
| output_n | 8/2 | 10/2 | as output_p |
| miller_cap, balance_cap | 48/10, ng 6 | 54/10, ng 6 | the area that gives 60° in the loop equation at ss_m40, 2.2 V, 1 nF |
| direct_miller_p | 7/7 | 9.3/9.3 | equal to the gate capacitance of the output device at its quiescent current |
| direct_miller_n | 5.5/5.5 | 5.2/5.2 | as direct_miller_p |

## Rows on the schematic

| row | limit | signed-off cell | equation cell | equation prediction (sizing/lcdbuf.log.md) |
|---|---|---|---|---|
| iq_typ | at most 2.0 µA | 1.57 µA (tt, 2.2 V) | 1.26 µA (tt, 2.2 V), from 1.18 µA | 1.21 µA |
| iq | at most 3.5 µA | 2.47 µA (ss_m40, 2.2 V) | 2.06 µA (sf_m40, 2.2 V) | 1.72 µA (ss_m40) |
| settle | at most 1000 µs | 529 µs (ff_85) | 667 µs (ff_85) | 478 µs (ff_85) |
| offset | ±11 mV, 3σ of 40 | −5.36 mV (1.65 V) | −5.44 mV (1.1 V) | 5.0 mV at 1.1 V |
| dcgain | at least 70 dB | 145.8 dB (ff_85, 1.1 V) | 117.7 dB (ff_85, 1.1 V) | |
| pm | at least 50° | 55.1° (ss_m40, 2.2 V, 1 nF) | 58.3° (ss_m40, 2.2 V, 1 nF) | 60.1° at 16.5 kHz |
| pm_light | at least 45° | 70.8° (fs_m40, 2.2 V) | 72.3° (fs_m40, 1.65 V) | |
| pm_load | at least 45° | 55.1° (ss_m40, 2.2 V, 1 nF, 0 µA) | 58.3° (the same point) | 73.7° with 330 µA sourced |
| gain_margin | at most −10 dB | −14.4 dB (ss_m40, 2.2 V, 100 pF, 200 µA sunk) | −14.9 dB (sf_m40, 1.65 V, 100 pF, 100 µA sunk) | |
| gain_margin_1n | at most −10 dB | −14.3 dB (ss_m40, 2.2 V) | −17.8 dB (ss_m40, 2.2 V) | |
| open_loop_gain | at least 3162 V/V | 1.94e7 V/V (ff_85, 1.1 V) | 7.65e5 V/V (ff_85, 1.1 V) | |
| ring_light | at most 25% | 1.64% (fs_m40, 1.65 V) | 1.12% (ss_m40, 2.2 V) | |
| startup | at most 2000 µs | 364 µs (ff_85) | 504 µs (ff_85) | |
| startup_slow | at most 1% | 0.0002% | 0.0069% | |
| startup_zero | at most 2000 µs | 886 µs (ff_85) | 848 µs (ff_85) | |
| release | at most 2000 µs | 43.4 µs (ff_85, 1.1 V, 100 pF, to VSS) | 59.1 µs (ff_85, 1.1 V, 10 pF, to VSS) | |
| panel_switch | at most 100 µs | 72.2 µs (ff_85, 1.1 V) | 92.5 µs (ff_85, 1.1 V), 7.5% under the limit | |
| area | at most 15000 µm² | 12427 µm² (87.9 µm by 141.4 µm) | 11480 µm² (46.4 µm by 247.6 µm) | |
| psrr (stretch) | at least 50 dB | 42.5 dB (ff_85), missed at 4 points | 34.6 dB (ff_85), missed at all 9 | |
| noise (stretch) | at most 100 µVrms | 137.5 µVrms (ff_85), missed at 4 | 141.2 µVrms (ff_85), missed at 4 | |

## Misses of the equation cell

- **startup_zero** was first not measured at tt, ff_m40, sf_m40 and fs_m40. At each of them ngspice stopped the transient 31 µs to 78 µs after the start with a timestep too small at node inp, and an earlier run of the equation cell, with a slightly different reference and Miller area, stopped the settling bench at fs_m40 in the same way. Both benches ran at reltol = 1e-4 only, where the other start-up benches also take abstol = 1e-15 and trtol = 1 since commit 591d83c. With those two options added to the settle and startup_zero templates, the equation cell starts from zero in 304 µs to 848 µs at all nine corners, and the signed-off cell gives the same figures as before (settle 529.1 µs against 529.0 µs, startup_zero 886.3 µs against 886.6 µs, both at ff_85). The table gives the figures with the options.
- **psrr** (stretch) falls 8 dB, to 34.6 dB. The sizing has no equation for supply rejection, which rests on the match of MCB and MCCP and on the bottom mirror.
- **noise** (stretch) is missed as on the signed-off cell. No equation of the sizing asks for noise, so the input pairs are sized for weak inversion and their share of the offset only.

## The planted faults on the equation cell

The log predicts each fault's figure, and the same patches on the equation sizes were simulated on the schematic (`signoff sim -j 2 signoff/lcdbuf.toml iq --schematic --corner tt` and `signoff sim -j 2 signoff/lcdbuf.toml loopgain --schematic --corner ss_m40 --at vin=2.2`, on copies with class_ab_source at 1.42/4 and miller_cap at 27/10 in six fingers).

| fault | row | prediction | simulated | limit |
|---|---|---|---|---|
| class_ab_source doubled | iq_typ | 2.31 µA | 2.28 µA to 2.41 µA | at most 2.0 µA |
| miller_cap halved | pm | 35.3° at 24.3 kHz | 31.1° at 26.0 kHz (ss_m40, 2.2 V, 1 nF) | at least 50° |

Both faults fail their rows on the equation cell as well.

## What the equations predict and what they miss

- The supply current at tt is predicted within 5% (1.21 µA against 1.18 µA to 1.26 µA). At the other corners the prediction is low by up to 16%. One part of it is the beta multiplier's triode model (g_ch = n · gm_sat at the same V_GS), which puts the reference of the signed-off sizes at ss_m40 at 61 nA against about 67 nA in the cell.
- The phase margin at the binding point is predicted 1.8° high (60.1° against 58.3°), as the loop equation's check on the signed-off schematic found (1.8° to 3.5° high, studies/lcdbuf/results/pm_equation.txt).
- Settling is predicted 28% short (478 µs against 667 µs at ff_85). The equation takes slewing at I_tail/Cc and then the linear tail at ω_u, and what it leaves out was not traced here. This is the largest gap. The row holds with 33% to spare, and the refinement, which simulates settling at ff_85, is where the gap is closed.
- The offset at 1.1 V is predicted 9% low (5.0 mV against 5.44 mV for 3σ). 40 samples leave about 11% of uncertainty on σ.
- The open-loop gain is 25 times lower than on the signed-off cell but 240 times above its limit, and the DC gain 28 dB lower. The sizing has no equation for the DC gain, and the cause was not traced.
- panel_switch comes within 7.5% of its limit at ff_85 (92.5 µs against 72.2 µs on the signed-off cell). The sizing has no equation for recovery from a panel edge, so the refinement must carry this point among its binding points.

Every row that gates sign-off is met by the equation cell on the schematic, so no equation had to be corrected for a miss. The closest are panel_switch (92.5 µs against 100 µs) and settle (667 µs against 1000 µs). Settling at ff_85 is a binding point of the refinement already, and the panel edge at ff_85 must become one.
