# Selfbias study runs

## Balance sweep, 23 Dec

Commit b5ccc85, on a copy of the working tree with build/tables of CI run ci27 and `make sizes netlist layout testbenches`, 8 cores:

```
tclsh benches/study.tcl
```

It ran `signoff sim signoff/pixel_amp.toml BENCH --samples 0 --at balance=0,10p,30p,100p,300p,1n,3n,10n` for the selfbias, charge, ac, noise and hold benches at the three locked corners (120 runs and the 24 selfbias runs at 1.32 V), and the sizer's `kaypixelsizer balance design/pixel_amp.sizes --vb1 I1 --vb2 I2 --after 21e-6` at the delivered currents of each point. It took 1 min 30 s. The runs are in runs/selfbias_study.tsv, and the plot in doc/selfbias_tradeoff.svg. The figures of the balance none rows equal those of CI run ci27. Two earlier runs of the same sweep differed only in the sizer's predictions: the first had no tracking current (stage 1 at tt without a balance predicted 57 us), the second no output pole at stage 2.

## Terminal currents at VB1 and IN

The noise bench's run folders of the sweep at balance none gave the extracted header and netlist. A transient of the bench frame saved ide, ige, ise and ibe of each transistor terminal on VB1 and on IN, read 30 us after the start (25.5 us after PHI_C2 falls) and at the frame end, signed as current into the node:

| corner | MDIO1 drain | MSW1 drain | MLD1 gate | MIN1 gate into IN | MRST drain into IN |
|---|---|---|---|---|---|
| tt | -34.7 / -31.3 pA | 0.34 / 0.34 pA | -6.08 / -5.71 pA | 1.55 / 1.51 pA | 0.011 pA |
| ss 125 C | -29.6 / -24.3 pA | 11.3 / 11.3 pA | -4.51 / -4.40 pA | | |
| ff -40 C | -58.9 / -55.5 pA | 0.16 / 0.16 pA | -9.38 / -8.20 pA | 3.38 / 3.22 pA | 0.023 pA |

MDIO1 takes 31 pA to 59 pA off VB1 while the leakage at VB1 is a few picoamperes, which is the tracking current of the sizer's balance step.

## Gate current of a single device

A single sg13_lv_pmos 6.15/0.13 um at VSG 0.4227 V and VSD 0.2264 V (tt, 27 C, the sizer's MIN1 bias) passes 2.217 pA of gate current with the kit's defaults, as the table lookup gives (ig/W 3.603e-13 A/um), and 1.542 pA with `ad=2.091p pd=12.98u as=2.091p ps=12.98u pre_layout=0`, the parameters of the extracted MIN1. A single sg13_lv_nmos 0.825/2.5 um at VGS 0.5041 V and VDS 0.454 V passes 5.46 pA with either pre_layout value, where the table, scaled by width from its 5 um device, gives 4.25 pA. Decks in a scratch folder, `ngspice -b` with one thread.

## Part 2: gmin, 23 Dec

A two-cell deck of the delayed hold (prototype 3 below, written by a scratch generator) at tt with a 0 V meter in series with MIN1's gate and with MRST's drain, one thread:

| gmin | meter at MIN1's gate, into the gate | MIN1 ige (device) | meter at MRST's drain |
|---|---|---|---|
| default (1e-12 S) | 1.2198 pA | 0.0760 pA | -0.0292 pA |
| 1e-15 S | -0.0735 pA | 0.0755 pA | -0.0242 pA |

The same MIN1 (0.15/0.13 um) driven by sources at the same voltages reads -0.076 pA at the meter with the default gmin, in .op and in a transient. The paper's cell on the schematic with gmin 1e-15 in signoff/pixel_amp.toml (`signoff sim signoff/pixel_amp.toml selfbias --schematic --samples 0` and the same for charge) gave the tt and ss_hot figures of the default to five digits and moved ff_cold settle_us from 75.256 us to 62.538 us. The prototypes 3 and 4 with the default gmin read 0.0808 / 0.319 / 0.0478 and 0.0685 / 0.0600 / 0.0377 mV/e at the frame end (tt / ss_hot / ff_cold), against the figures with 1e-15 below. CI run ci33 (commit 57b2dea, the paper's cell with gmin 1e-15) passed in 342 s.

## Part 2: prototypes of attempts 2 and 3, 23 Dec

Commit 57b2dea, then the same bench with the paper's cell read from runs/paper_cell (identical output), 6 cores:

```
signoff sim signoff/pixel_amp_study.toml prototype --schematic --samples 0 --at attempt=1,2,3,4
```

| prototype | corner | sat_margin_v | settle_us | gain 1 us (mV/e) | gain at end (mV/e) | OUT2 2 us after PHI_C2 / end (V) | hold edges (us) |
|---|---|---|---|---|---|---|---|
| 1 | tt | -0.17631 | 94.77 | 1.4504 | 0.24506 | 0.928 / 0.286 | |
| 1 | ss_hot | -0.025551 | 43.217 | 1.7796 | 0.001165 | 0.871 / 0.804 | |
| 1 | ff_cold | -0.1442 | 84.338 | 1.2493 | 0.18343 | 0.873 / 0.199 | |
| 2 | tt | -0.16349 | 98.29 | 1.5352 | 0.043671 | 0.924 / 0.393 | |
| 2 | ss_hot | -0.20035 | 38.974 | 0.9179 | 0.0013269 | 0.872 / 0.807 | |
| 2 | ff_cold | -0.0096901 | 97.963 | 4.8905 | -0.050319 | 0.866 / 0.793 | |
| 3 | tt | 0.0099268 | 85.941 | 1.6943 | 2.311 | 0.978 / 0.989 | 2.60, 2.78 |
| 3 | ss_hot | -0.091097 | 90.931 | 1.2103 | 0.39277 | 0.904 / 0.984 | 2.20, 2.31 |
| 3 | ff_cold | 0.0017619 | 95.755 | 1.8279 | 2.2889 | 0.988 / 1.091 | 2.65, 2.83 |
| 4 | tt | 0.0093133 | 92.224 | 2.1029 | 3.3344 | 0.799 / 0.842 | 2.66, 8.07 |
| 4 | ss_hot | -0.01843 | 92.749 | 1.7609 | 2.313 | 0.705 / 0.676 | 2.23, 8.11 |
| 4 | ff_cold | 0.00095312 | 97.42 | 2.2826 | 3.2975 | 0.800 / 0.955 | 2.72, 6.00 |

The scratch generator with its own analysis gave for prototype 3 2.314 / 0.393 / 2.297 mV/e and 9.9 / -91.1 / 1.8 mV, and for prototype 4 3.288 / 2.300 / 3.297 mV/e and 9.4 / -18.4 / 1.0 mV.

## Part 2: gate currents by .op against the tables, 23 Dec

At the sizer's operating points of the shipped sizes (MIN1 0.51/0.13 um, MLD1 0.835/2.5 um), single-device decks with a 0 V meter at the gate, one thread:

| corner | MIN1 tables / .op (pA) | ratio | MLD1 tables / .op (pA) | ratio |
|---|---|---|---|---|
| tt | 0.4877 / 0.3876 | 0.795 | 4.311 / 5.518 | 1.280 |
| ss_hot | 0.2359 / 0.1916 | 0.812 | 3.179 / 3.988 | 1.255 |
| ff_cold | 0.9256 / 0.7385 | 0.798 | 6.535 / 8.344 | 1.277 |

With `pre_layout=0`, as Magic's extraction writes every device, at the operating points of the final sizes (MLD1 0.67/2.0 um):

| corner | MIN1 tables / .op (pA) | ratio | MLD1 tables / .op (pA) | ratio |
|---|---|---|---|---|
| tt | 0.4877 / 0.2879 | 0.590 | 2.935 / 4.075 | 1.388 |
| ss_hot | 0.2359 / 0.1430 | 0.606 | 2.144 / 2.914 | 1.359 |
| ff_cold | 0.9255 / 0.5353 | 0.578 | 4.447 / 6.164 | 1.386 |

MIN1 at 0.51/0.13 um with the extracted instance line (ad, pd, as, ps, pre_layout=0) reads 0.2879 pA, with the same line and pre_layout=1 0.3876 pA. The sizer's drift rule first used pre_layout=1 and chose MLD1 0.835/2.5 um; the full signoff run of that tree gave out1_drift_mv 22.1 / 19.1 / 30.5 on the extracted cell. With pre_layout=0 it chose 0.67/2.0 um, and `signoff sim signoff/pixel_amp.toml selfbias --samples 0` on the extracted cell gave 10.1 / 11.5 / 11.7 mV.

## Part 2: the hold cell at its first sizing on the schematic, 23 Dec

The sizing with MLD1 0.835/2.5 um (drift rule on pre_layout=1 gate currents), working tree before the commit that ships the hold, `make sizes netlist testbenches`, then

```
signoff sim signoff/pixel_amp.toml BENCH --schematic --samples 0     (selfbias, charge, ac, supply, noise, hold)
signoff sim signoff/pixel_amp.toml selfbias --schematic --samples 40
signoff sim signoff/pixel_amp.toml spread --schematic
```

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| sat_margin_v | 0.05452 (MIN1) | 0.067531 (MCAS1) | 0.038752 (MIN1) |
| settle_us | 77.936 | 93.517 | 94.993 |
| gain_mv_per_e | 1.8521 | 1.6689 | 1.8964 |
| gain_50e_end / gain_100e_end (mV/e) | 2.8318 / 3.2787 | 2.8677 / 2.4334 | 2.5608 / 2.9539 |
| gain_db / gain_held_db | 55.638 / 56.534 | 56.397 / 57.205 | 55.038 / 56.075 |
| idd_ua at 1.32 V | 8.1485 | 8.8485 | 7.4812 |
| out1_drift_mv | 8.5033 | 8.3388 | 8.7155 |
| input_noise_e | 81.319 | 95.752 | 70.608 |
| ktc_vb1_rms_uv / ktc_vb2_rms_uv | 6.146 / 15.669 | | |

Mismatch: sat_margin_v 0.037857 to 0.091077 at tt, 0.012626 to 0.10787 at ss_hot, 0.014395 to 0.072204 at ff_cold, 53 of 120 under 0.05 V. Spread at tt: 56.448 % (53.11 dB to 57.921 dB), held 59.2 %, ktc ratios 1.0135 and 0.90978. Hold bench at tt: hold1_tau_us 22577, hold2_tau_us 1701.3.

## Part 2: the shipped sizing on the schematic, 23 Dec

MLD1 0.67/2.0 um and, after the overshoot reader was mended, MDIO2 0.15/1.0 um and MLD2 2.26/0.25 um (commit a5eba11), with `signoff sim signoff/pixel_amp.toml BENCH --schematic --samples 0` for selfbias, charge and ac. tt / ss_hot / ff_cold: sat_margin_v -0.019181 / -0.012091 / -0.039265, each MLD2; out1_drift_mv 11.995 / 8.1201 / 24.283; final_out2_v 1.0717 / 0.86847 / 1.2375; gain_mv_per_e 1.4472 / 1.5522 / 0.68872; gain_db 46.813 / 52.475 / 41.202. The schematic carries pre_layout=1, whose MIN1 gate current is 1.35 times the extracted form's. Before the mend (MDIO2 0.3/1.5 um, MLD2 1.835/0.2 um) the same runs gave sat_margin_v 0.023 / 0.067 / -0.028, gain_mv_per_e 1.81 / 1.64 / 0.91 and, with mismatch, 86 of 120 under 0.05 V; the hold bench at tt gave hold1_tau_us 4770 and hold2_tau_us 125.

## Part 2: hold bench on the extracted shipped cell, 23 Dec

Commit a5eba11, `signoff sim signoff/pixel_amp.toml hold --samples 0`: hold1_tau_us 3800.9 / 1739 / 2930.9 and hold2_tau_us 1428 / none / 501.36 at tt / ss_hot / ff_cold; at ss_hot the fit of the OUT2 difference has no falling slope, so the bench returns Inf, which signoff prints as none.

## Part 2: saturation row attempts, 23 Dec

Each on the schematic with `signoff sim signoff/pixel_amp.toml selfbias --schematic --samples 40`, the cell sized by the sizer with the hold:

| attempt | change | nominal sat_margin_v tt / ss_hot / ff_cold | samples under 0.05 V of 120 | least |
|---|---|---|---|---|
| a | MIN1 9 S/A, MLD1 held to 2.5 um by the lengths allowed, MDIO1 0.15/1 um, split at 1.08 V | 0.0545 / 0.0530 / 0.0387 | 63 | 0.0120 (ff_cold, sample 19) |
| b | MDIO1 0.15/3 um, split also at the locked corners' supplies, MLD1 by the frozen drift with .op gate currents at pre_layout=1 (0.835/2.5 um); shipped with the rule on pre_layout=0 (0.67/2.0 um) and MDIO2 0.15/1.0 um, 87 of 120 extracted in CI run ci35 | 0.0545 / 0.0675 / 0.0388 | 53 | 0.0126 (ss_hot, sample 20) |
| c | as b with MDIO1 0.15/8 um and MCAS1 at 22 S/A | 0.0285 / 0.0851 / -0.0241 | 74 | -0.0538 (ff_cold, sample 23) |
