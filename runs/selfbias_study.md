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
