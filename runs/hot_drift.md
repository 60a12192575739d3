# Frozen drift at the hot corners

The cell with the transmission-gate stage 1 hold (commit 8c66794) fails the gain and charge rows at ff at 105 °C and 125 °C, and gives no gain at tt, 125 °C, 1.32 V (rows gain_hot, charge_gain_hot, gain_ff_105 and charge_gain_ff_105). Figures of 24 Dec.

## The cell as built

`signoff sim signoff/pixel_amp.toml ac --corner tt,ss_hot,ff_cold --at temp=125 --at vdd=1.08,1.32 --samples 0`, the same for charge, and both again with `--corner ff_cold --at temp=105 --at vdd=1.2`:

| process, temperature | supply | gain_db | gain_mv_per_e |
|---|---|---|---|
| tt, 125 °C | 1.08 V | 58.1 | 1.35 |
| tt, 125 °C | 1.32 V | no value, .op 10.8 mV from the frame end | 1.56 |
| ss, 125 °C | 1.08 V | 58.2 | 1.52 |
| ss, 125 °C | 1.32 V | 60.4 | 1.76 |
| ff, 125 °C | 1.08 V | 34.4 | -0.033 |
| ff, 125 °C | 1.32 V | 34.7 | -0.025 |
| ff, 105 °C | 1.2 V | no value, .op 10.1 mV from the frame end | 0.0028 |

The selfbias bench run alone on the same extracted netlist at ff, 125 °C, 1.08 V gives out1_drift_mv 71.3, in_drift_mv 2.59 and final_out2_v 0.385, with MCAS2 out of saturation (sat_margin_v -0.105). The sizer, with the cell's sizes and MLD1 at 2 um, predicts the frozen OUT1 drift over the frame as +8 / +9 mV at tt, 27 °C, +30 / +34 mV at tt, 125 °C and +85 / +92 mV at ff, 125 °C, each at 1.08 / 1.32 V (size::frozen_drift on size::solve at each table corner), against at most 11 mV at the three locked corners where its drift rule picks MLD1's length.

## Attempt 1: MLD1 shorter, for the least drift over every corner

By the same prediction, the length with the least drift over all nine table corners at both supply ends lies near 1.3 um (at most 15 mV, at ff, -40 °C, and -3 / -1 mV at ff, 125 °C). The extracted netlist of the cell was run with only MLD1's instance changed to 0.435/1.3 um and to 0.505/1.5 um (the same width per length as 0.67/2 um, area and perimeter scaled), by the ac and charge benches outside signoff, one thread per run, with the corner's MOS, resistor and capacitor sections:

| corner | gain_db, 2 um as built | gain_db, 1.5 um | gain_db, 1.3 um | gain_mv_per_e, 1.5 um | gain_mv_per_e, 1.3 um |
|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 56.5 | 51.8 | 49.3 | 1.64 | 1.54 |
| ss, 125 °C, 1.08 V | 58.2 | 56.4 | 55.6 | 1.38 | 1.32 |
| ff, -40 °C, 1.32 V | 57.7 | 51.6 | 47.6 | 1.78 | 1.23 |
| ss, -40 °C, 1.08 V | 50.5 | 48.1 | 47.5 | 1.13 | 1.09 |
| tt, 125 °C, 1.32 V | no value | 54.0 | 50.1 | 1.31 | 1.20 |
| ff, 125 °C, 1.08 V | 34.4 | 47.2 | 38.0 | 0.78 | 0.32 |
| ff, 125 °C, 1.32 V | 34.7 | 49.2 | 39.0 | 0.86 | 0.42 |
| ff, 105 °C, 1.2 V | no value | 39.9 | 34.0 | 0.47 | 0.22 |

The 2 um column is CI run ci50 at the locked corners and ss, -40 °C, and the signoff sim runs above elsewhere. At 1.3 um the selfbias bench at ff, 125 °C, 1.08 V gives out1_drift_mv 7.7 against 71.3 at 2 um, so the drift of OUT1 is gone, yet OUT2 ends the frame at 0.964 V with MLD2 out of saturation (sat_margin_v -0.071) and stage 2 gives 8.8 dB. OUT2 rests where MDIO2 stood when its hold opened, which at the hot fast corner leaves MLD2 at its edge, and at the locked corners the upward drift of OUT1 had been moving OUT2 down into its range. A shorter MLD1 also takes stage 1 and the gain row down at tt and ff, -40 °C. The attempt is not kept: the drift balance alone cannot mend the hot corners while the stage 2 resting point sits at MLD2's edge.
