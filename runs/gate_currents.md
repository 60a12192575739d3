# Gate and off currents as drawn

The tables gained, beside the 5 um device with pre_layout=1, four single-finger devices of 0.15, 0.4, 1.2 and 5 um with pre_layout=0 at every grid point (doc/kaypixelsizer.rst, Device tables). This record gives the single-device runs that led to that form, the sizer's leakage before and after it against single devices as extraction writes them, and the trial of the MLD1 length that the drift rule took with it. All runs are of 23 Dec 2026 on this project's development machine.

## Width and flag

Single-device decks in the form of the leakage check were run at tt 27 °C unless stated: one device per meter pair, a 0 V source in the gate and one in the drain, source and bulk at 0 V, the kit's cornerMOSlv.lib section, and either an .op or a DC sweep of VGS in 5 mV steps read where the drain current reaches a current per micrometre.

| device and bias | figure | result |
|---|---|---|
| PMOS 0.51/0.13 um, VSG 0.59 V, VSD 0.29 V | gate current, pre_layout=1 / pre_layout=0 | 0.389 / 0.289 pA |
| NMOS 0.67/2 um, VGS 0.5 V, VDS 0.4 V | gate current, pre_layout=1 / pre_layout=0 | 3.768 / 3.763 pA |
| NMOS L = 2 um, VDS 0.4 V, at 1 uA/um | gate current per um at 0.15 / 0.67 / 5 um | 3.06 / 0.908 / 0.503 pA/um |
| NMOS L = 2 um, VDS 0.4 V, at 10 uA/um | the same | 25.7 / 11.0 / 6.73 pA/um |
| PMOS L = 0.13 um, VSD 0.29 V, at 1 uA/um | the same | 0.158 / 0.226 / 0.248 pA/um |
| PMOS L = 0.13 um, VSD 0.29 V, at 10 uA/um | the same | 0.286 / 0.647 / 0.770 pA/um |
| NMOS L = 4 um, VGS 0, VDS 0.68 V, ss 125 °C | drain current per um at 0.15 / 5 um | 1.53 / 3.36 nA/um |
| NMOS L = 4 um, VGS 0, VDS 0.68 V, ff -40 °C | the same | 112 / 25.8 pA/um |
| NMOS 0.15/4 um and PMOS 0.15/1 and 0.15/0.13 um at VGS 0 | drain current with the extracted areas and perimeters against the kit's own | within 0.02 % |

At a fixed VGS the narrow devices also differ, but the device of a set current sits on its own VGS, 20 to 25 mV from the 5 um device's at L = 2 um, so the gate current is compared at the same current per micrometre. There the per-device gate current is close to linear in width between the drawn widths: for the NMOS of L = 2 um at 10 uA/um, interpolating between 0.4 and 1.2 um gives 0.67 um within 1 %, and between 1.2 and 5 um gives 2 um within 4 %.

## The sizer against single devices

`make leakage` (`bin/kaypixelsizer leakage design/pixel_amp.sizes`) on the tree of this change. "Before" is the sizer of commit f54fdda on its own tables (5 um, pre_layout=1, scaled by width) at the same bias as the check's, from a script that loads that tree's sizer/size.tcl and calls size::at_current or size::at_vgs at each point. The drift rule of that commit took MIN1's and MLD1's gate currents from an .op at the 5 um table's VGS instead; its report lines give them as ".op". Currents in pA, magnitudes unless signed.

| corner | figure | before, tables | before, .op | after | single device |
|---|---|---|---|---|---|
| tt | MIN1 gate | 0.488 | 0.288 | 0.306 | 0.304 |
| tt | MLD1 gate | 2.94 | 4.08 | 4.84 | 4.84 |
| tt | MDIO1 gate | 0.00045 | | 0.00254 | 0.00251 |
| tt | MDIO2 gate | 0.0164 | | 0.00834 | 0.00837 |
| tt | MSW2 gate | -0.0252 | | -0.0198 | -0.0198 |
| tt | MSW2 off | 37.7 | | 37.2 | 37.4 |
| ss_hot | MIN1 gate | 0.236 | 0.143 | 0.152 | 0.151 |
| ss_hot | MLD1 gate | 2.14 | 2.91 | 3.58 | 3.56 |
| ss_hot | MDIO1 gate | 0.00026 | | 0.00193 | 0.00182 |
| ss_hot | MDIO2 gate | 0.0066 | | 0.00379 | 0.00380 |
| ss_hot | MSW2 gate | -0.0079 | | -0.0073 | -0.0072 |
| ss_hot | MSW2 off | 487 | | 227 | 228 |
| ff_cold | MIN1 gate | 0.926 | 0.535 | 0.557 | 0.554 |
| ff_cold | MLD1 gate | 4.45 | 6.16 | 7.00 | 7.02 |
| ff_cold | MDIO1 gate | 0.0010 | | 0.00299 | 0.00291 |
| ff_cold | MDIO2 gate | 0.0387 | | 0.0164 | 0.0166 |
| ff_cold | MSW2 gate | -0.0908 | | -0.0703 | -0.0705 |
| ff_cold | MSW2 off | 4.14 | | 17.2 | 17.4 |

Every figure after the change lies within 6.5 % of the single device, the largest being MDIO1 at ss_hot. Before it, the tables put MIN1's gate current at 1.6 times the single device's at tt, MLD1's at 0.61 times and MDIO1's at 0.18 times, and the .op put MLD1's 16 % low. The first form of the lookup, linear in VGS for the gate current, read MDIO1 19.6 % high at ff_cold and was changed to log where the points around share a sign. The leakage lines of the sizing report (design/pixel_amp.sizes) now read these currents; at tt the gross leakage into IN is 0.306 pA against 0.488 pA before, and the net leakage into VB1 without a balance -4.51 pA against -2.65 pA.

## The MLD1 length

With the drawn currents the drift rule, over the lengths 0.5 to 8 um that the spec allowed, took MLD1 0.51/1.5 um with a predicted drift of -2.8 / 1.6 / -9.4 mV at tt / ss_hot / ff_cold, against 8.7 / 9.2 / 7.5 mV for 2 um. The other sizes stayed. A copy of the tree with those sizes, before the kT/C band of the noise runs was changed, was drawn and run on its extracted cell with `signoff sim signoff/pixel_amp.toml BENCH --corner C --samples 0` for selfbias, charge and ac.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain_db, MLD1 1.5 um | 49.86 | 51.40 | 49.55 |
| gain_db, MLD1 2 um (CI run ci38) | 55.97 | 55.32 | 57.40 |
| stage2_gain_db, 1.5 um / 2 um | 19.91 / 25.48 | 21.02 / 24.35 | 20.27 / 27.65 |
| final_out2_v, 1.5 um / 2 um | 1.145 / 0.912 | 1.030 / 0.788 | 1.174 / 0.923 |
| out1_drift_mv, 1.5 um / 2 um | 10.4 / 10.0 | 9.1 / 11.5 | 10.2 / 11.7 |
| charge_gain mV/e, 1.5 um | 1.62 | 1.30 | 1.57 |

The shorter load missed the 50 dB gain row at tt and ff_cold, with OUT2 ending the frame near MLD2's saturation edge. The extracted OUT1 drift is about 10 mV for both lengths, so the rule's discrimination between them (a few millivolts) lies inside what it leaves out (MHD1's and MRST's leakage). The spec now allows MLD1 from 2 um, and the rule takes 0.67/2.0 um as before.

## Time

`bin/kaypixelsizer sweep --jobs 2` pinned to two cores, three whole-process runs: median wall time 89.2 s (74.3 to 95.6 s), CPU time 170 s, against 20.8 s before. `bin/kaypixelsizer size design/pixel_amp.spec` pinned to one core: 33.8 s median of three (33.2 to 42.3 s). `bin/kaypixelsizer leakage design/pixel_amp.sizes`: 3.3 s.
