# lcdbias, the bias generator (not built yet)

lcdbias is the neighbour block of lcdbuf: an rppd ladder of six equal units between VLCD and VSS with taps at 1/3, 1/2 and 2/3, two lcdbuf instances, and sg13_hv transmission gates that select the taps from the pin HALF. With HALF low the buffers hold VLCD/3 and 2·VLCD/3 (1/3 bias), with HALF high both hold VLCD/2 (1/2 bias). The ladder draws 2 µA or less at tt, so a unit is near 270 kΩ.

| port | direction | meaning |
|---|---|---|
| VLCD, VSS | supply | 3.3 V and ground |
| HALF | input | high selects 1/2 bias |
| V1, V2 | output | buffered levels |

## System benches

Two benches judge the block, one for each mode: 1/4 duty with 1/3 bias (N = 4, a = 3) and 1/3 duty with 1/2 bias (N = 3, a = 2). Both have a theoretical Von/Voff ratio of 1.732 (abbuf.lcd.ratio), and exchanging a and N in the second gives 2.236, which the planted fault uses. Each bench starts from its operating point with the switches in their first state, lets one whole waveform period settle and measures the rms voltage across one selected and one non-selected pixel over the next whole period. It prints ratio_err_pct, the error of the measured ratio against abbuf.lcd.ratio.

The ratio error depends as much on the drive conditions as on the buffers. A buffer that takes 1 ms to reverse a pixel loses about 18% of the ratio at 64 Hz with inversion inside each row slot, and under 2% at 8 Hz. The benches therefore fix the conditions below, and they are never changed to save run time.

| condition | value |
|---|---|
| highest supported frame rate | 64 Hz |
| inversion scheme | line inversion (type A): the polarity reverses inside every COM slot, so each half-slot is 1/(2·N·64 Hz) long (1.95 ms at N = 4) |
| panel load per buffer, worst case | 1 nF, one pixel capacitance of 1 nF between its COM and SEG lines |
| panel line resistance | 10 kΩ in series with each COM and SEG line |
| switches | sg13_hv transmission gates of the bench, clocked by its pulse sources |

The unselected-pixel case of the second review also belongs here. When the display pattern connects nothing to V2 (every segment lit, one polarity), that buffer sees only wiring and open switches. The lcdbuf project rows pm_light (phase margin at 10 pF) already cover the buffer alone, and the system benches will include the released buffer as it happens in the waveform.
