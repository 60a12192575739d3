# pixel_amp hand sizing runs

These runs chose the hand sizes of design/pixel_amp.sizes. Each line is one `signoff sim signoff/pixel_amp.toml selfbias --schematic --corner C --samples 0` at tt, ss_hot and ff_cold, on the xschem netlist with the sizes file edited as shown. The runs were made on 22 Dec 2026 with the 4 us gap and the bench of this commit, before layout. Each step keeps the change of the step above it.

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

The single-transistor figures of doc/pixel_amp.rst come from runs/pixel_amp_devices.spice, run as `ngspice -b runs/pixel_amp_devices.spice` with the kit's .spiceinit and PDK=ihp-sg13g2.
