# Noise bench against eq. 5 and the gate shot noise

The noise bench was run on the extracted cell at the three corners on 23 Dec with
`signoff sim signoff/pixel_amp.toml noise --corner C` (C = tt, ss_hot, ff_cold), from the tree
that became the issue 8 landing. Its figures are below.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| input_noise_e, diode loops in place | 19.94 | 19.55 | 16.19 |
| input_noise_held_e, VB1 and VB2 held | 39.53 | 37.25 | 48.99 |
| noise_gain_mv_per_e, loops in place / held | 3.43 / 4.10 | 2.75 / 3.11 | 3.08 / 3.94 |
| out2_noise_mv, loops in place / held | 68.4 / 161.9 | 53.7 / 115.8 | 49.8 / 192.9 |
| in_gross_fa = in_net_fa | 1530.7 | 659.0 | 3255.4 |
| in_shot_e | 30.91 | 20.28 | 45.08 |
| vb1_noise_uv / vb2_noise_uv | 267.2 / 4.07 | 371.6 / 4.69 | 207.3 / 3.59 |
| gm_min1_us / gm_mld1_us / go2_us | 92.52 / 29.76 / 2.854 | 84.10 / 23.28 / 3.237 | 100.42 / 36.03 / 2.658 |

## Hand check at tt

The white term of eq. 5 of "Design and operation of self-biased high-gain amplifier arrays for
photon-counting sensors" (section 5) was evaluated with awk at the simulated operating point:
kT at 300 K, C_load 2 pF, g_ml/g_mi = 29.76/92.52, g_o2/g_mi = 2.854/92.52 and C_i + C_p =
44.6 fF (C_in, the MIN1 gate and 1.0 fF of extracted wiring at IN, from the extracted results in
doc/pixel_amp.rst). It gives 2.56 e rms. The shot noise of the 1.53 pA gate current into IN over
100 us, sqrt(I·tau/q), gives 30.91 e. Their quadrature sum is 31.0 e against 39.5 e from the
bench with VB1 and VB2 held, the configuration that eq. 5 assumes, a ratio of 1.27. The
remainder is the input pair's flicker noise, which eq. 5 leaves out. A factor of 2 in the
weighting or in the gain would put the ratio near 0.6 or 2.5.

```
awk 'BEGIN{q=1.602176634e-19; kT=1.380649e-23*300; n2=(kT/2e-12)*(1+29.762/92.522)*(2.8537/92.522)*(44.6e-15)^2/q^2;
  s2=1530.7e-15*100e-6/q; printf "%.3f %.2f %.2f\n", sqrt(n2), sqrt(s2), sqrt(n2+s2)}'
2.558 30.91 31.01
```

## VB1 against kT/C

kT/C on 350 fF is 108.8 uV at 300 K (eq. 1). The bench gives 267 uV at tt, 2.5 times more. The
.noise of VB1 is taken at the frozen bias 200 ns before PHI_C2 rises, with the diode loop in
place and IN held, and integrated from 1 Hz. While the loop acts, VB1 follows the gate-referred
noise of MLD1 and MIN1 (flicker included) over the loop's bandwidth, which the reset term of
eq. 1 does not count. The draw is sized from this figure, not from kT/C.
