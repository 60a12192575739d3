# 200 mismatch samples at tt

The extracted pixel_amp (Magic extraction with resistance and capacitance) was run with 200 fixed-seed mismatch samples of the selfbias and ac benches at tt, 1.2 V and 27 °C, on the tree of commit 85aca7f, which applies the kT/C draw in every transient bench. Sample N is drawn with seed N, as signoff draws its own samples, so the first 40 are the samples of the spread bench.

```
make netlist layout
taskset -c 6,7 make mc SAMPLES=200
```

The run was made on 23 Dec 2026 from 06:03:51 to 06:12:10 UTC on the development machine (8 cores), pinned to two of them while other simulations ran on the rest. The whole process, both `signoff sim` runs and benches/mc_summary.tcl, took 499 s of wall time and 957 s of user time. It exits with an error, because the summary finds failing samples and both sims miss a row.

| figure | value | sample |
|---|---|---|
| least sat_margin_v | -0.333 V, MIN2 | 184 |
| samples under the saturation row, 0.05 V | 6 | |
| least gain_db | 22.42 dB | 184 |
| greatest gain_db | 47.39 dB | 17 |
| mean of the linear gain | 35.81 dB | |
| gain_db spread, (max - min) / mean of the linear gain | 358.1 % | |
| gain_held_db spread | 130 %, 23.45 dB to 63.58 dB, mean 61.22 dB | 184, 31 |
| failing samples | 200 of 200 | |
| samples under the gain row, 50 dB | 200 | |
| samples that gave no figure | 0 | |

Every sample misses the gain row, because gain_db is read with the diode loops in place, which leave 22 dB to 47 dB. Sample 184 loses its bias: OUT1 moves 401 mV after PHI_C2, OUT2 ends the frame at 0.07 V, and MIN2 and MCAS2 leave saturation, so its held gain falls to 23.5 dB as well. The kT/C draws of the 200 samples span -820 uV to 803 uV on VB1 with a standard deviation of 261 uV, against a .noise rms of 247 uV to 283 uV.

An earlier run of the same command on the tree before the kT/C draw (commit 9bef3b9, 398 s wall) gave a least margin of -0.329 V at sample 184, one sample under 0.05 V, and a gain_db spread of 403.1 %.
