pixel_amp
=========

pixel_amp is a two-stage self-biased amplifier for one detector node. Stage 1 is a PMOS-input cascode common-source stage with an NMOS load (MLD1). Its load gate VB1 is set by the diode shut-off switch MDIO1 after the bias clock PHI_C1_N has pulled it to VDD, and it is held on CSTR1. Stage 2 is the complement, an NMOS-input cascode with a PMOS load (MLD2) biased by MDIO2, MSW2 and CSTR2. It is AC-coupled through CC and its input is clamped to VRST2 by MCLP2 while PHI_C2 is high. An electron on IN moves OUT1 up and OUT2 down, so both diodes are turned further off by a signal.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IN
     - in/out
     - detector node, C_in of 36 fF outside the cell
   * - OUT1
     - out
     - first-stage output, for test
   * - OUT2
     - out
     - amplifier output, drives the 2 pF column line
   * - PHI_RST_N
     - in
     - input reset, active low
   * - PHI_C1_N
     - in
     - stage 1 bias clock, active low
   * - PHI_C2
     - in
     - stage 2 bias clock and clamp
   * - VRST, VRST2
     - in
     - reset and clamp levels from the array bias block
   * - VCASP, VCASN
     - in
     - cascode gate bias
   * - VB1, VB2, IN2
     - in/out
     - test ports, open in the array
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V

Clock sequence
--------------

Every bench uses the sequence below, set once in benches/frame.tcl. Times are from the start of the transient.

.. list-table::
   :header-rows: 1

   * - Step
     - Clock
     - Time
   * - reset
     - PHI_RST_N low
     - 0 to 1 us
   * - stage 1 bias
     - PHI_C1_N low
     - 1.5 us to 2.0 us
   * - gap
     -
     - 4 us, the longest any bench may use
   * - stage 2 bias
     - PHI_C2 high
     - 6.0 us to 6.5 us
   * - frame
     -
     - 100 us after PHI_C2 falls, to 106.5 us

The gap is fixed for every corner and bench. A longer gap would let settle_us read short on a cell that is usable only long after the first bias clock, so the benches refuse one, and the selfbias bench also prints the settling time from the PHI_C1_N release (settle_from_c1_us).

Bias lines
----------

The benches build the bias lines with kit transistors and ideal reference currents, which stay in the bench. VRST is the gate of a diode-connected replica of MIN1 carrying the stage 1 reference current from VDD, so that MIN1 carries about that current after reset whatever the supply. VRST2 is a replica of MIN2 carrying the stage 2 reference to VSS. VCASP and VCASN come from a PMOS and an NMOS diode carrying the stage 1 and stage 2 references. The two currents, 6 uA and 4 uA, and the sizes of the four bias devices are read from the sizes file, where MBCASP and MBCASN are the two cascode diodes.

The replicas run with VDS equal to VGS while MIN1 and MIN2 sit at about 0.23 V and 0.33 V, so at L = 0.13 um the stages carry less than the reference: 4.8 uA and 3.4 uA by the tables at tt, 27 °C.

Sizes
-----

design/pixel_amp.sizes is written by ``bin/kaypixelsizer size design/pixel_amp.spec`` (doc/kaypixelsizer.rst) and must not be edited by hand. Its report, kept at the end of the file, names the row or spec entry behind each choice. The table gives the prediction at tt, 27 °C and 1.2 V at the end of the frame.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Current (uA)
     - gm/ID (S/A)
     - gm (uS)
     - gds (uS)
     - vdsat (V)
     - Chosen by
   * - MIN1
     - 6.18/0.13
     - 4.84
     - 20.9
     - 101
     - 6.02
     - 0.134
     - gm/ID from the spec, the length with the least gate current into IN
   * - MCAS1
     - 6.685/0.5
     - 4.84
     - 16.2
     - 78.4
     - 0.77
     - 0.139
     - the shortest length keeping the cascode side under 10 % of the output conductance
   * - MLD1
     - 0.825/2.5
     - 4.84
     - 6.6
     - 32.0
     - 0.93
     - 0.263
     - the shortest length giving the planned 40 dB stage 1 gain
   * - MIN2
     - 0.175/0.13
     - 3.37
     - 10.7
     - 36.1
     - 2.73
     - 0.188
     - the length with the least gate current into IN2
   * - MCAS2
     - 1.02/0.13
     - 3.37
     - 17.9
     - 60.3
     - 4.20
     - 0.134
     - as MCAS1
   * - MLD2
     - 1.28/0.15
     - 3.37
     - 14.8
     - 50.0
     - 2.69
     - 0.155
     - the shortest length adding the 21 dB that 60 dB in all needs

MLD1 runs at 6 S/A, below the plan's 8 to 12 S/A. g_ml/g_mi is then 0.32, and the load reaches the 40 dB stage 1 gain at L = 2.5 um with 2 um² of gate. At 8 S/A the tables need L = 5 um and 15 um² of gate, with nearly three times the gate current out of VB1. MIN1 at 20 S/A takes the shortest length, because at a fixed gm/ID a longer gate needs a wider one and the gate current into IN grows with the area (2.3 pA at 0.13 um against 6.6 pA at 0.5 um at 6 uA). MIN2 at 10 S/A and MLD2 at 14 S/A leave the stage 2 stack 56 mV or more at 1.08 V over the nine table corners, where the strongly inverted MIN2 of the hand design left 25 mV (runs/pixel_amp_sizing.md).

The switches keep the smallest width, because each charges its node within a fifth of its window at ss, -40 °C and 1.08 V. MDIO1 is 0.15/1 um, from the spec, since no row binds it in the sizer. MDIO2 is 0.15/2.5 um, the shortest length at which VB2 overshoots by no more than 80 % of the stage 2 current while OUT2 slews into 2 pF. On that measure the hand design's 0.15/2 um diode, which dropped OUT2 to 0.50 V in its schematic run, scores 1.25 at tt, and its 0.15/4 um diode, which held, scores 0.63. The 80 % limit lies between the two, and it is checked at every corner.

Each CSTR is 11 um by 21.06 um of cap_cmim, 350.1 fF. CC is 3.5 um by 3.5 um, 18.9 fF, for a division of 0.85 onto IN2, which has 0.3 fF of MIN2 gate and about 3 fF of wiring. CC has its top plate on IN2, CSTR1 on VB1 and CSTR2 on VB2.

Charge gain by eq. 3
--------------------

With C_in plus the MIN1 gate at 43.6 fF, C_p at 0.15 fF and a stage 1 gain of 102, eq. 3 of "Design and operation of self-biased high-gain amplifier arrays for photon-counting sensors" gives C_eq = 0.15 + 43.75/102 = 0.58 fF, or 0.276 mV/e at OUT1 (the sizer's figure at tt). The extracted layout of run ci13 has no capacitor from IN to OUT2 or N2, so the in-phase term -C_f(A - 1) is zero today; at its budgets (0.02 fF to OUT2 at a gain near 1100 and 0.3 fF to N2 at about 50) it would take about 22 fF and 15 fF off the input side, and the sizer holds the sum of both under the input capacitance at every locked corner. CC passes 0.85 of OUT1 to IN2 and stage 2 adds 12.5, so the charge gain is about 0.276 × 0.85 × 12.5, or 2.9 mV/e, and 100 electrons move OUT2 by about 295 mV, inside the planned 350 mV swing. The stage 2 pole lies near 2.9 uS / (2π · 2 pF), or 230 kHz, so one microsecond after injection OUT2 has reached most of its step.

Leakage into IN
---------------

The plan's 0.6 pA budget for leakage into IN is wrong by about 200 (review finding 15). 0.6 pA over 100 us is 375 electrons. Holding OUT2 to 5 mV over the frame at about 3 mV/e allows 1.7 electrons, or about 3 fA of net current into IN. MIN1's gate alone leaks 2.6 pA at the bias of the table above, so the budget is out of reach without cancellation, and the selfbias study is to record an attempt that cancels the MIN1 gate current.

Benches
-------

The benches are Tcl deck writers in benches/, run by signoff as command benches on the extracted netlist at every locked corner. Each finds the cell's ports in the netlist it is given, adds the bias lines, clocks, C_in and the 2 pF column line of benches/frame.spice and benches/frame.tcl, runs ngspice with one thread, and prints its figures as name = value.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Definition
   * - selfbias
     - sat_margin_v
     - least VDS - VDSAT of MIN1, MCAS1, MLD1, MIN2, MCAS2 and MLD2 from 2 us after PHI_C2 falls to the frame end, read from each PSP instance, which is found by its drain, gate and source nets
   * - selfbias
     - settle_us
     - last time after PHI_C2 falls at which OUT2 lies more than 5 mV from its frame-end level, interpolated between samples
   * - selfbias
     - settle_from_c1_us
     - the same time counted from the PHI_C1_N release
   * - selfbias
     - idd_ua
     - mean cell supply current over the last 10 us of the frame
   * - selfbias
     - out1_drift_mv
     - largest movement of OUT1 from its level at the PHI_C2 falling edge
   * - selfbias
     - in_drift_mv
     - movement of the floating IN node from the PHI_C2 falling edge to the frame end
   * - ac
     - gain_db
     - \|OUT2/IN\| at 3 kHz with IN, VB1 and VB2 held at their frame-end levels and IN2 held through 1e13 H
   * - ac
     - step_gain
     - signed OUT2 change per volt 50 us after a 10 uV step on IN at the same frozen bias, less the change over the 50 us before the step, as a second reading of gain_db
   * - ac
     - stage1_gain_db, stage2_gain_db
     - \|OUT1/IN\| and \|OUT2/IN2\| at 3 kHz
   * - charge
     - gain_mv_per_e
     - the smallest of four readings: OUT2 per electron for the first 50 electrons and for the next 50, each read 1 us after the injection and at the frame end, against a twin cell without injection; a step in the wrong sense reads negative
   * - charge
     - out1_uv_per_e
     - OUT1 per electron for 100 electrons, 1 us after the injection
   * - charge
     - hold_us
     - time from the 1 us reading until the 100 electron difference at OUT2 falls to 1/e of its value there, or the rest of the frame if it never does
   * - charge
     - c_in_out2_af, c_in_out1_af, c_in_n2_af
     - sum of the extracted capacitors between the two nets, over every piece of each net
   * - supply
     - out2_step_mv, out1_step_mv
     - change of OUT2 and OUT1 5 us after VDD rises by 50 mV, 20 us after PHI_C2 falls, less their change over the 5 us before; the supplies of the cell and the bias lines and the high level of the active-low clocks all rise
   * - supply
     - out2_peak_mv
     - largest change of OUT2 within those 5 us, with the same correction
   * - ac
     - f_low_hz, f3db_khz
     - 3 dB points below and above 3 kHz
   * - ac
     - op_agreement_mv
     - largest difference of OUT1 and OUT2 between .op and the frame end; at 10 mV or more the bench gives no gain

The holds of the ac bench are resistors that are 1e30 Ohm during the transient and 1 Ohm for .op, .ac and the step runs, and the clocks are held at their frame-end levels for those analyses. A 1 TOhm hold would move a node by a volt for each picoampere that leaks into it. IN2 keeps a 1e13 H inductor in series, so that it is held for .op and free above a fraction of a hertz.

The charge bench places three cells in one deck, one with 50 electrons, one with 100 and one without, all with the same bias lines and clocks, so that drift and leakage cancel in the differences. The electrons leave IN as a 10 ns current pulse 20 us after PHI_C2 falls. Reading each step again at the frame end and taking the second 50 electrons on their own follows design review 13 and 14, so that a step that decays within the frame, or one that clips at the OUT2 swing, cannot pass.

The coupling sum was compared once with the capacitor list of the extracted tt netlist. IN to VDD has three capacitors there, 121.6 aF, 121.6 aF and 243.2 aF, or 486.4 aF, and the bench's sum gives 486.42 aF. IN to OUT2, OUT1 and N2 have no capacitor in that netlist.

The noise and spread benches and the frozen kT/C draw are not built. When the kT/C draw is built, the draw for VB1 is to be applied just before PHI_C2 rises, after the stage 1 discharge, and the draw for VB2 at the end of its 2 us settling window, so that the discharge does not erase it (design review 16).

Extracted results
-----------------

The figures below are from the signoff run recorded in runs/ci-time.md, on the Magic extraction with resistance and capacitance, without mismatch. The supply current is from the 1.32 V runs, the rest at each corner's own supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 °C
     - ss, 1.08 V, 125 °C
     - ff, 1.32 V, -40 °C
     - Row
   * - sat_margin_v
     - 0.075 (MIN2)
     - 0.026 (MCAS1)
     - 0.072 (MIN1)
     - at least 0.05
   * - gain_db
     - 55.7
     - 53.3
     - 57.0
     - at least 50
   * - idd_ua at 1.32 V
     - 8.05
     - 8.60
     - 7.02
     - at most 20
   * - settle_us
     - 97.8
     - 35.3
     - 97.9
     - at most 2
   * - gain_mv_per_e
     - 0.037
     - 0.0018
     - 0.043
     - at least 1
   * - step_gain (20 log10)
     - 661 (56.4 dB)
     - 456 (53.2 dB)
     - 704 (57.0 dB)
     -
   * - stage1_gain_db / stage2_gain_db
     - 35.4 / 21.2
     - 35.9 / 18.2
     - 34.7 / 23.3
     -
   * - charge gain 1 us after injection, first 50 e / next 50 e (mV/e)
     - 1.05 / 1.10
     - 0.87 / 0.90
     - 0.91 / 0.97
     -
   * - charge gain at the frame end, first 50 e / next 50 e (mV/e)
     - 0.037 / 0.039
     - 0.0018 / 0.0018
     - 0.043 / 0.043
     -
   * - out1_uv_per_e
     - 159
     - 163
     - 140
     -
   * - hold_us
     - 26.2
     - 9.4
     - 20.3
     -
   * - out2_step_mv / out1_step_mv, 50 mV VDD step
     - -574 / 649
     - -560 / 422
     - -754 / 841
     -
   * - out1_drift_mv
     - 61.4
     - 34.5
     - 103.1
     -
   * - in_drift_mv
     - 4.5
     - 1.9
     - 7.7
     -
   * - final_out1_v / final_out2_v
     - 0.465 / 0.825
     - 0.557 / 0.718
     - 0.398 / 0.985
     -

Over 40 mismatch samples at each corner the least saturation margin is -0.058 V (ss_hot, sample 40), and 41 of the 120 samples are under 50 mV: every one of the 40 ss_hot samples, where MCAS1 (21) and MCAS2 (14) are most often the worst device, and one tt sample. The gain and supply rows are met at every corner. The cell is 25.0 um by 30.05 um, 0.05 um over the 30 um stretch row in height.

A held step does not last. One microsecond after injection the first 50 electrons give 0.87 mV/e to 1.05 mV/e and the next 50 give slightly more, so 100 electrons do not clip at OUT2, but by the frame end all but a few percent of the step is gone. The stage 1 diode keeps discharging VB1, and a signal that turns it further off is taken back as the cell without injection drifts up behind it. The charge row therefore fails by a factor of 20 or more, as design review 13 predicted for a held step.

A 50 mV rise of VDD during the frame drives OUT2 down by 0.56 V to 0.75 V, into its limits. MIN1's source follows VDD while C_in holds IN to ground, so the step reaches stage 1 as a 50 mV input, and at a stage 1 gain near 60 it moves OUT1 up until OUT1 clips. The sense agrees with this reading, OUT1 up and OUT2 down. The supply of an array must therefore stay quiet to well under a millivolt during a frame.

The step reading lies within 0.7 dB of gain_db at the three corners, with the same sense. The saturation margin was compared once with a hand calculation at tt: OUT1 at the frame end (0.465 V) less the 0.265 V vdsat of MLD1 in runs/pixel_amp_devices.spice is 0.200 V, against the bench's 0.186 V, the least over the frame.

With the stage 1 gain of the ac bench (35.4 dB, or 59 at tt) and no extracted IN to OUT1 capacitance, eq. 3 gives C_eq = 47 fF / 59 = 0.80 fF, or 200 uV/e at OUT1, where 47 fF is C_in, 10.0 fF of MIN1 gate and 1.1 fF of extracted wiring at IN. The bench reads 159 uV/e 1 us after injection, about 20 % less.

Selfbias study
--------------

The study of the settling row is not run yet. The extracted runs show the hazard of design review 1: after PHI_C2, OUT1 keeps rising as MDIO1 discharges VB1, by 35 mV to 103 mV over the frame, IN2 follows, and OUT2 moves with it, so settle_us is 35 us to 98 us against a 2 us row. At ss 125 °C the same drift takes MCAS2 and MCAS1 out of saturation in some samples. IN floats after reset and moves 1.9 mV to 7.7 mV over the frame, which is 540 to 2200 electrons on 46 fF. The same discharge removes a held step within 9 us to 26 us, so the settling and charge rows pull in opposite directions: a remedy that ends the drift sooner also removes a step sooner. The settling, saturation and charge rows stay on signoff/pending with these figures. No remedy has been tried yet, so none of the three attempts that an out-of-reach row needs is recorded.
