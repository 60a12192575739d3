# pixel_amp sizing runs

The first part of this record chose the earlier sizes that design/pixel_amp.sizes held until the sizing tool replaced them (see Sized by the tool, below). In the schematic steps each line is one `signoff sim signoff/pixel_amp.toml selfbias --schematic --corner C --samples 0` at tt, ss_hot and ff_cold, on the xschem netlist with the sizes file edited as shown. The runs were made on 22 Dec 2026 with the 4 us gap and the bench of this commit, before layout. Each step keeps the change of the step above it.

| step | change | sat_margin_v tt / ss_hot / ff_cold (V) | final_out2_v tt / ss_hot / ff_cold (V) |
|---|---|---|---|
| 1 | plan sizes (MLD1 0.6/2, MIN2 1/0.5, MLD2 0.5/1, MDIO2 0.15/10) | -0.197 / -0.261 / -0.124 | 0.179 / 0.415 / 0.956 |
| 2 | MIN2 0.3/1, MLD2 0.3/0.13 | -0.047 / -0.105 / -0.050 | 0.855 / 0.728 / 1.004 |
| 3 | MLD1 1.2/2, VCASP diode 0.3/0.5, VCASN diode 0.15/2 | 0.002 / -0.100 / 0.040 | 0.839 / 0.723 / 0.992 |
| 4a | MDIO2 0.15/5 | 0.061 / -0.081 / 0.034 | 0.763 / 0.700 / 0.902 |
| 4b | MDIO2 0.15/2 instead | -0.152 / -0.217 / -0.064 | 0.498 / 0.673 / 0.566 |
| 5a | step 4a with MLD1 2.4/4 | 0.033 / -0.091 / 0.029 | 0.726 / 0.699 / 0.856 |
| 5b | step 4a with MLD1 1.2/3, kept | 0.061 / -0.086 / 0.036 | 0.794 / 0.700 / 0.942 |

In step 1 the worst device is MCAS2 at every corner: OUT2 falls into its triode region after PHI_C2 as OUT1 rises. Step 2 cuts the stage 2 gain to about 20 dB, after which OUT2 stays above 0.7 V. In step 4b VB2 charges past its balance before OUT2 can slew into 2 pF, and OUT2 ends at 0.50 V at tt. At ss_hot the worst device of steps 4 and 5 is MCAS2, with OUT2 near 0.70 V at 1.08 V.

## Extracted steps

After layout the runs moved to the extracted netlist: the same command without `--schematic`, after `make netlist layout`, so each line is a new Magic extraction with resistance and capacitance. The runs start from step 5b. Columns give the least margin with its device.

| step | change | sat_margin_v tt / ss_hot / ff_cold (V) | gain_db tt / ss_hot / ff_cold |
|---|---|---|---|
| 6 | step 5b as laid out | 0.062 MIN1 / -0.052 MCAS2 / 0.049 MIN1 | 55.2 / 52.4 / 56.2 |
| 7 | MCAS1 6/0.5 | 0.079 MLD2 / -0.049 MCAS2 / 0.109 MIN1 | 55.5 / 52.7 / 56.6 |
| 8 | VCASP diode 0.4/0.5, VCASN diode 0.2/2 | 0.077 MLD2 / 0.015 MLD2 / 0.072 MIN1 | 55.3 / 53.1 / 56.4 |
| 9 | MDIO2 0.15/4, MCAS2 2/0.5 | 0.086 MIN1 / -0.024 MCAS2 / 0.072 MIN1 | 55.8 / 53.4 / 57.1 |
| 10 | VCASN diode 0.25/2, kept | 0.075 MIN2 / 0.026 MCAS1 / 0.072 MIN1 | 55.8 / 53.3 / 57.1 |
| 11 | step 10 with MLD1 2.4/3 instead | 0.056 MIN2 / 0.029 MCAS2 / 0.074 MIN2 | 53.5 / 50.2 / 54.8 |

A VCASN diode of 0.3/2 um at step 9 moved about 0.14 V of margin from MIN2 to MCAS2 and left MIN2 with 0.045 V at tt. The whole spec check, `signoff run signoff/pixel_amp.toml --only spec`, with 40 mismatch samples at each corner, gave a least margin of -0.104 V with 65 of 120 samples under 50 mV at step 6, -0.041 V with 42 under at step 10, and -0.171 V with 54 under at step 11. At step 10, 41 of the 42 failing samples are at ss_hot, where MCAS1 (22) and MCAS2 (15) run out of headroom at 1.08 V. Step 10 first failed DRC (NW.b1), because the wider MCAS1 reached back over MRST's well; after the layout script was changed to keep it clear, the same check gave -0.058 V with 41 samples under 50 mV, all 40 ss_hot samples and one at tt.

The single-transistor figures of doc/pixel_amp.rst come from runs/pixel_amp_devices.spice, run as `ngspice -b runs/pixel_amp_devices.spice` with the kit's .spiceinit and PDK=ihp-sg13g2.

## Sized by the tool

The sizes file is now written by `bin/kaypixelsizer size design/pixel_amp.spec`. The gm/ID of stage 2 in the spec was chosen from the sizer's own predicted least VDS - VDSAT at 1.08 V over the nine table corners, each line one sizer run on 23 Dec with the spec of that line and stage 1 starting at 3 uA.

| MIN2 / MCAS2 / MLD2 gm/ID (S/A) | least predicted margin at 1.08 V | where | outcome |
|---|---|---|---|
| 6.5 / 17 / 8.5 | 24.9 mV | MIN2 at ss -40 °C | saturation row not met |
| 10 / 12 / 8.5 | 2.7 mV | MCAS2 at ss 125 °C | saturation row not met |
| 8 / 12 / 8.5 | 2.5 mV | MCAS2 at ss 125 °C | saturation row not met |
| 10 / 17 / 8.5 | 32.1 mV | MCAS2 at ss 125 °C | saturation row not met |
| 12 / 15 / 8.5 | 40.7 mV | MIN2 at tt -40 °C | saturation row not met |
| 12 / 15 / 12 | 62 mV | MIN2 at tt -40 °C | in-phase loop gain 1.04 at ss 125 °C |
| 10 / 17 / 12 | 50 mV | MIN2 at ss -40 °C | OUT2 swing 354 mV against 350 mV |
| 10 / 17 / 14 | 56 mV | MIN2 at ss -40 °C | every row met, kept |

A load of higher gm/ID lowers VSG of MLD2 and lifts OUT2, which gives the stage 2 stack the room that a strongly inverted MIN2 took. At a 3.5 uA stage 1 the white term of eq. 5 closed at 2.9 e, but the schematic selfbias run at tt then showed OUT1 rising 128 mV after PHI_C2 (104 mV with the old 1.2/3 um MLD1), and stage 2 turned that into OUT2 at 0.14 V. At 6 uA the same run gave 18 mV, so the spec starts stage 1 at the plan's 6 uA, where eq. 5 already closes.

Schematic runs of the earlier sizes and of the first sizer output (before the leakage was added to the diode model and before the 0.5 um floor on MIN2 and MCAS2), one `signoff sim signoff/pixel_amp.toml BENCH --schematic --corner C --samples 0` each on 23 Dec, give these figures at tt / ss_hot / ff_cold.

| figure | earlier sizes | first sizer output |
|---|---|---|
| sat_margin_v (V) | 0.007 / -0.012 / -0.003 | 0.055 / -0.027 / 0.055 |
| gain_db | 55.4 / 53.1 / 56.2 | 61.7 / 59.9 / 60.2 |
| stage1_gain_db | 35.3 / 35.9 / 34.6 | 40.3 / 40.2 / 39.1 |
| 50 e charge gain 1 us after injection (mV/e) | 1.22 / 0.96 / 1.22 | 3.38 / 2.82 / 2.46 |
| idd_ua at the corner's supply | 9.9 / 9.9 / 9.2 | 7.7 / 9.2 / 7.2 |
| out1_drift_mv | 29 / 37 / 12 | 18 / 33 / 7 |

The candidates were then run on the extraction, on 23 Dec: the whole spec check (`make signoff`, 40 mismatch samples at each corner) where the last two columns are filled, otherwise `signoff sim signoff/pixel_amp.toml selfbias --corner C --samples 0` and the same for ac. Margins are the least over the frame in volts, with the worst device.

| candidate | stage 2 sizes (um) | nominal margin tt / ss_hot / ff_cold | gain_db tt / ss_hot / ff_cold | least margin over 120 samples | samples under 50 mV |
|---|---|---|---|---|---|
| earlier sizes (run of 22 Dec) | MIN2 0.3/1, MCAS2 2/0.5, MLD2 0.3/0.13, MDIO2 0.15/4 | 0.075 / 0.026 / 0.072 | 55.7 / 53.3 / 57.0 | -0.058 | 41 |
| first sizer output, plates 0.6 um apart | MIN2 0.175/0.13, MCAS2 1.02/0.13, MLD2 1.28/0.15, MDIO2 0.15/2.5 | -0.023 MLD2 / -0.080 MLD2 / 0.045 MLD2 | 17.5 / 59.8 / none | -0.125 | 100 |
| the same with VB1 shielded from VB2 | as above | 0.055 MLD2 / -0.031 MLD2 / 0.055 MIN2 | 59.5 / 59.0 / 58.8 | -0.095 | 70 |
| MIN2 12, MCAS2 20, MLD2 8.5 S/A, MSW2 0.15/4 | MIN2 0.295/0.13, MCAS2 1.775/0.13, MLD2 0.295/0.13, MDIO2 0.15/4 | -0.040 MCAS2 / -0.165 MCAS2 / 0.062 MIN1 | 64.3 / 62.5 / 62.6 | | |
| MIN2 10, MCAS2 17, MLD2 14 S/A, MSW2 0.15/4 | MIN2 0.175/0.13, MCAS2 1.005/0.13, MLD2 1.665/0.18, MDIO2 0.15/1.5 | 0.079 MIN1 / -0.060 MCAS2 / 0.062 MIN1 | 62.1 / 60.9 / 61.0 | -0.130 | 56 |
| the same from 0.5 um | MIN2 0.41/0.5, MCAS2 1.815/0.5, MLD2 1.655/0.18, MDIO2 0.15/1.5 | 0.079 MIN1 / 0.012 MCAS2 / 0.062 MIN1 | 61.1 / 59.4 / 60.9 | -0.034 | 40 |
| the same after the headroom fix below (CI run ci18), kept | as above, MBCASP 0.925/0.75 | 0.077 MIN1 / 0.012 MCAS2 / 0.061 MIN1 | 61.1 / 59.4 / 60.9 | -0.033 | 41 |

The first extraction of the sized cell showed OUT1 jumping 88 mV while PHI_C2 was high, which left stage 2 biased wrong for the frame. The cause was 1.39 fF between the top plates of CSTR1 and CSTR2: MSW2 pulls VB2 down by about 0.6 V when PHI_C2 rises, VB1 follows by about 2.4 mV, and VB1 reaches OUT1 at a gain of about 37. The extraction of the earlier sizes (run ci13) shows the same 89 mV jump. A VSS shield between the plates brought the coupling to 0.003 fF. In the first sized runs the ac bench also found no lower corner above 1 Hz at ff_cold, so its sweep now starts at 1 mHz.

The headroom step first sized each candidate VCASP diode with the cascode's drain taken at the nominal 1.2 V while the stage's levels came from the 1.08 V solution. With the low supply used throughout, the sizer picks MBCASP 0.925/0.75 um instead of 1.205/1 um; one ff_cold sample then falls to 0.049 V, while the worst sample improves slightly. Of the extracted candidates only the last two are no worse than the earlier sizes on the saturation row, and it meets the gain row by more than 9 dB. The short stage 2 devices spread much wider over the mismatch samples than the 0.5 um ones at the same gm/ID.

A further layout trial moved CC over the VSS shield between the storage plates and the VB1 tab to the far end of CSTR1, which removed the 0.18 fF from VB1 to IN2 and cut VB1 to OUT1 from 0.48 fF to 0.33 fF, at the cost of 0.07 fF more from IN2 to VB2. The whole spec check on 23 Dec gave a least margin of -0.039 V over the 120 samples (ss_hot sample 10) with 40 samples under 50 mV, against -0.034 V and 40 without the change, although the tt and ff_cold samples improved (least 0.068 V and 0.054 V, against 0.060 V and 0.051 V). The trial was not kept, because the row's figure is the worst sample.

## Sizer run time

`bin/kaypixelsizer size design/pixel_amp.spec --out FILE` was timed on 23 Dec 2026 as five whole-process runs after one warm-up, pinned to one core of this project's development machine (8 cores, AMD EPYC).

| commit | tables | wall time, median (min to max) | peak memory |
|---|---|---|---|
| b375899 | 9 drain voltages | 56.2 s (54.8 to 57.8) | 447 MiB |
| fe152f4 | 9 drain voltages | 5.31 s (5.26 to 5.47) | 591 MiB |
| a1daeb3 | 18 drain voltages with checksum | 4.69 s (4.55 to 4.85) | 267 MiB |

A profile of the first run by procedure, on the same machine, showed 887,588 table lookups taking 62 s of the 80 s under the profiler and the 18 table reads 9.9 s. Most lookups came from a 24-step bisection on ID/W for every VGS that carries a current, about 25,900 of them, and about 43 % of those asked for a point already computed. Commit fe152f4 reads each table with whole-table checks, takes every figure at a point from one set of weights, solves the VGS for a current on the interval that the grid gives (exactly for a fixed VDS, from a quadratic for a diode), and keeps each operating point for the run. Its design/pixel_amp.sizes is byte-identical to that of b375899, on the same tables. Commit a1daeb3 doubles the tables and adds the checksum, with which a table written by the sweep is read without checking each field again (doc/kaypixelsizer.rst).

## Resized on the tables of 18 drain voltages

Commit a1daeb3 forms gm/gds from gm/ID, ID/W and gds/W and sizes on the tables of 18 drain voltages, so every figure that depends on gds moves, and with it the sizes below. Each comes from the report line of its device.

| device | before (um) | after (um) | reason |
|---|---|---|---|
| MCAS1 | 6.685/0.5 | 4.9/0.35 | the cascode side of the stage 1 output conductance is now read at 10 % of the load's at L = 0.35 um, inside the spec's 10 %, where the ratio interpolated across the knee had given more; the width follows the same gm/ID at the shorter length |
| MIN1 | 6.18/0.13 | 6.15/0.13 | the width for the same current at gm/ID 20 moves 0.5 % on the new tables |
| MCAS2 | 1.815/0.5 | 1.82/0.5 | the same, on the 5 nm grid |
| MLD2 | 1.655/0.18 | 1.645/0.18 | the same |
| MBCASP | 0.925/0.75 | 0.89/0.75 | the stage 1 split is taken for MCAS1's new VGS, still 90 mV over the input's vdsat |

The predicted stage gains with VB held are 99.9 and 14.18 against 102.1 and 14.01, and the least predicted margin at 1.08 V is -25.6 mV (MLD2 at ff 125 °C) against -23.9 mV. The prediction check of CI run ci27 holds every figure within 20 % but MCAS1's gds, +23.1 % as before (signoff/pending). At the bias that the sizer predicts for MCAS1 the lookup is within 0.3 % of ngspice (runs/tables.md).

On the extraction the resized cell is close to the earlier one. Nominal runs of `signoff sim signoff/pixel_amp.toml selfbias --corner C --samples 0` on one tree of commit a1daeb3, after `make netlist layout` with the sizes file of each line, gave these figures on 23 Dec.

| sizes | sat_margin_v tt / ss_hot (V) | worst at ss_hot | out1_drift_mv tt / ss_hot |
|---|---|---|---|
| a1daeb3 as committed | 0.0775 / 0.0078 | MCAS2 | 29.5 / 41.7 |
| the same with MCAS1 6.685/0.5 | 0.0819 / 0.0098 | MCAS2 | 29.3 / 41.2 |
| the sizes of b375899 | 0.0775 / 0.0118 | MCAS2 | 29.2 / 41.0 |

The ss_hot margin is 4 mV lower than with the earlier sizes, 2 mV of it from MCAS1. Over the 40 mismatch samples of CI run ci27 the least margin at ss_hot is -0.080 V against -0.034 V in ci24, with the median at 0.003 V against -0.010 V and all 40 samples under 50 mV in both. The relaid cell lists its devices in another order, so its samples are other draws of the same seeds. The saturation row was missed before and stays on signoff/pending.
