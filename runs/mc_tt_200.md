# 200 mismatch samples at tt

The extracted pixel_amp (Magic extraction with resistance and capacitance) was run with 200 fixed-seed mismatch samples of the selfbias and ac benches at tt, 1.2 V and 27 °C. Sample N is drawn with seed N, as signoff draws its own samples, so the first 40 are the samples of the spread bench.

```
make netlist layout
taskset -c 6,7 make mc SAMPLES=200
```

The run was made on 23 Dec 2026 from 05:44 to 05:51 UTC on the development machine (8 cores), pinned to two of them while other simulations ran on the rest. The whole process, both `signoff sim` runs and benches/mc_summary.tcl, took 398 s of wall time and 763 s of user time. It exits with an error, because the summary finds failing samples and both sims miss a row.

| figure | value | sample |
|---|---|---|
| least sat_margin_v | -0.329 V, MCAS2 | 184 |
| next least sat_margin_v | 0.054 V, MIN1 | 74 |
| least gain_db | 22.60 dB | 184 |
| greatest gain_db | 46.83 dB | 114 |
| mean of the linear gain | 34.17 dB | |
| gain_db spread, (max - min) / mean of the linear gain | 403.1 % | |
| gain_held_db spread | 130.9 %, 23.62 dB to 63.53 dB, mean 61.10 dB | 184, 114 |
| failing samples | 200 of 200 | |
| samples under the saturation row, 0.05 V | 1 | 184 |
| samples under the gain row, 50 dB | 200 | |
| samples that gave no figure | 0 | |

Every sample misses the gain row, because gain_db is read with the diode loops in place, which leave 22.6 dB to 46.8 dB. Sample 184 loses its bias: OUT1 moves 389 mV after PHI_C2, OUT2 ends the frame at 0.07 V, and MIN2 and MCAS2 leave saturation, so its held gain falls to 23.6 dB as well. Without that sample, the other 199 give a gain_db spread of 387 % and a gain_held_db spread of 43.9 % (60.01 dB to 63.53 dB). The first 40 samples alone give 331.864 %, the figure that the spread bench prints for the same draws.
