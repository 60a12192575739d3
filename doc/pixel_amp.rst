pixel_amp
=========

pixel_amp is a two-stage self-biased amplifier for one detector node. Stage 1 is a PMOS-input cascode common-source stage with an NMOS load (MLD1). Its load gate VB1 is set by the diode shut-off switch MDIO1 after the bias clock PHI_C1_N has pulled it up, and it is held on CSTR1. Stage 2 is the complement, an NMOS-input cascode with a PMOS load (MLD2) biased by MDIO2, MSW2 and CSTR2. It is AC-coupled through CC and its input is clamped to VRST2 by MCLP2 while PHI_C2 is high. An electron on IN moves OUT1 up and OUT2 down, so both diodes are turned further off by a signal.

Each stage has a delayed hold. The bias switch and the diode meet at a node VX, and a hold joins VX to the storage node VB: MHD1 and MHP1 side by side as a transmission gate in stage 1, MHD2 alone in stage 2. An in-cell timer, started by the stage's own bias clock, opens the hold about 2.8 us after the clock is released, once the diode's discharge is over. From then on VB floats on its storage capacitor, and a charge on IN stays at OUT2 for the whole frame instead of being removed by the diode loop.

Delayed hold
------------

The timer of stage 1 is MRT1, MTS1, CT1 and two inverters. While PHI_C1_N is low, MRT1 holds T1 at VDD and the hold conducts. When the clock is released, the sink MTS1 discharges CT1 at the timer current, and when T1 crosses the first inverter's threshold (half the supply at tt) H1 rises, H1N falls and the hold opens. Stage 2's timer is the same with the clock inverted by MCP2 and MCN2, and MHD2 is driven by H2. Both sinks are mirrors of one bias line, VTIM, which the array's bias block makes from a reference current with a diode sized like MTS1, as it makes VCASN. The delay is C_T (1 - threshold) VDD / I_timer, 2.80 us at tt and 1.2 V, 2.52 us at ss, 125 °C and 1.08 V and 3.08 us at ff, -40 °C and 1.32 V by the sizer. The stage 1 hold must open after its discharge and before PHI_C2 rises 4 us after the release, so that the clamp removes the OUT1 step that MHD1 leaves, and the sizer holds both delays inside 2 us to 3.5 us at every locked corner. On the extracted cell the timers run longer: the kT/C runs of CI run ci56 measure the stage 1 hold opening 3.43 / 3.27 / 3.36 us after the release and MHD2 3.62 / 3.45 / 3.54 us after PHI_C2 falls at tt / ss, 125 °C / ff, -40 °C, so MHD2 opens past the window at tt and ff, -40 °C. Over the mismatch samples the stage 1 hold opens as late as 4.31 us after its release (ff, -40 °C, sample 24), after PHI_C2 has risen, and MHD2 as late as 4.57 us after PHI_C2 falls (ff, -40 °C, sample 22) (kaypixelsizer:pixel_amp:timer_window). The kT/C deck runs 8 us past each release, so that it still finds so late an opening.

The hold is a departure from the paper's figure 3 circuit, made because the diode loop removes a held charge within its own time constant (the first part of the selfbias study), so that the frame-end charge gain of the paper's circuit is 0.003 mV/e to 0.04 mV/e on the extracted cell against the 1 mV/e row. It keeps to the plan's rules: each stage still has one external clock, the timers run from a DC bias line, and the diode alone sets the load bias while the hold conducts. What freezes is the bias the diode reached at the hold's edge, plus the hold's charge at opening (a step of a few millivolts on OUT1, which the stage 2 clamp removes, and on OUT2, which stays).

Once both holds are open, IN and VB1 float. MIN1's gate current ramps IN, which OUT1 follows at 1 / C_eq of eq. 3, and MLD1's gate current ramps VB1 down, which OUT1 follows at the load's gain. The two move OUT1 in opposite senses, and the sizer chooses MLD1's length where they cancel best over the locked corners, with each gate current from an .op of the device at its own size (doc/kaypixelsizer.rst). OUT2 sees what is left through CC and stage 2, which is why stage 2 adds no more gain than 52 dB in all needs. MIN1 runs at 10.25 S/A (0.705/0.13 um) and MLD1 at 8.1 S/A, near the same inversion, so that their gate voltages, and with them the two gate currents, move alike with temperature and the balance struck at the locked corners also holds at 125 °C (runs/hot_drift.md).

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
   * - VTIM
     - in
     - timer bias, the gate of the array's timer diode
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
   * - stage 1 hold opens
     - timer
     - about 4.8 us (2.5 us to 3.1 us after the release over the corners)
   * - stage 2 bias
     - PHI_C2 high
     - 6.0 us to 6.5 us
   * - stage 2 hold opens
     - timer
     - about 9.3 us (2.5 us to 3.1 us after PHI_C2 falls)
   * - frame
     -
     - 100 us after PHI_C2 falls, to 106.5 us

The gap is fixed for every corner and bench. A longer gap would let settle_us read short on a cell that is usable only long after the first bias clock, so the benches refuse one, and the selfbias bench also prints the settling time from the PHI_C1_N release (settle_from_c1_us).

Bias lines
----------

The benches build the bias lines with kit transistors and ideal reference currents, which stay in the bench. VRST is the gate of a diode-connected replica of MIN1 carrying the stage 1 reference current from VDD, so that MIN1 carries about that current after reset whatever the supply. VRST2 is a replica of MIN2 carrying the stage 2 reference to VSS. VCASP and VCASN come from a PMOS and an NMOS diode carrying the stage 1 and stage 2 references. VTIM comes from a diode-connected NMOS sized like MTS1 carrying the timer reference current (5.8 nA). The three currents and the sizes of the five bias devices are read from the sizes file, where MBCASP and MBCASN are the two cascode diodes.

The replicas run with VDS equal to VGS while MIN1 and MIN2 sit at about 0.29 V and 0.31 V, so the stages carry less than the reference: 4.8 uA and 3.7 uA by the tables at tt, 27 °C.

Sizes
-----

design/pixel_amp.sizes is written by ``bin/kaypixelsizer size design/pixel_amp.spec`` (doc/kaypixelsizer.rst). A change of size goes through the spec and a new sizer run, since signoff compares the file with a fresh one. Its report, kept at the end of the file, names the row or spec entry behind each choice. The table gives the prediction at tt, 27 °C and 1.2 V at the end of the frame.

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
     - 0.705/0.13
     - 4.97
     - 11.1
     - 55.2
     - 4.59
     - 0.186
     - gm/ID from the spec, near MLD1's inversion so that their gate currents move alike with temperature; the length with the least gate current
   * - MCAS1
     - 3.6/0.25
     - 4.97
     - 16.0
     - 79.6
     - 1.44
     - 0.144
     - the shortest length from 0.25 um keeping the cascode side under 10 % of the output conductance
   * - MLD1
     - 1.315/2.0
     - 4.97
     - 8.8
     - 43.6
     - 1.57
     - 0.210
     - the length at which the frozen drifts of IN and VB1 cancel best at OUT1, with stage 1 above 28 dB
   * - MIN2
     - 0.41/0.5
     - 3.69
     - 10.3
     - 38.1
     - 2.22
     - 0.185
     - the length with the least gate current into IN2, from 0.5 um up
   * - MCAS2
     - 1.815/0.5
     - 3.69
     - 17.5
     - 64.3
     - 2.44
     - 0.128
     - as MCAS1, from 0.5 um up
   * - MLD2
     - 2.205/0.25
     - 3.69
     - 14.4
     - 53.1
     - 2.02
     - 0.150
     - the shortest length adding what 52 dB in all needs

MIN1 runs at 10.25 S/A, where it is 0.705 um wide and its gate passes 0.42 pA into IN at tt by the tables' drawn columns. The stage 1 current stays at 6 uA, because a larger current only adds gate current. Stage 1 is planned at 28 dB or more. MLD1 runs at 8.1 S/A. At 6 S/A its gate voltage rose with temperature while MIN1's fell, the gate current out of VB1 grew 3.6 times from -40 °C to 125 °C against 1.5 times into IN, and on the extracted cell OUT1 climbed 65 mV over the frame at ff, 125 °C, which took OUT2 out of range and both gain rows under their limits. Higher still, at about 10 S/A, the drift vanished at every corner, but MLD1's output conductance grows with its gm at that inversion and stage 1 lost 6.6 dB (runs/hot_drift.md). MLD1's length is the one at which its gate current out of VB1 best cancels MIN1's at OUT1 over the frame: 2.0 um, leaving -1.4 / +0.6 / -3.8 mV at tt / ss, 125 °C / ff, -40 °C by the sizer. The spec allows MLD1 from 2 um, because with shorter lengths allowed an earlier sizing took 1.5 um, whose extracted cell missed the gain row at tt and ff, -40 °C (runs/gate_currents.md).

The gm/ID of stage 2 (MIN2 10 S/A, MCAS2 17 S/A, MLD2 14 S/A) and the 0.5 um floor on the lengths of MIN2 and MCAS2 were chosen from the sizer's predicted margins and from extracted runs of the candidates (runs/pixel_amp_sizing.md). At 0.13 um the same gm/ID left 56 to 70 of the 120 mismatch samples under the saturation row, against 40 at 0.5 um. Stage 2 adds what 52 dB in all needs, 24.8 dB against the 23.3 dB asked, so that what is left of OUT1's frozen drift reaches OUT2 at about 11. The sizer still predicts MLD2 under the row at ff, 125 °C and 1.08 V, a crossing outside the locked corners, so the row stays open on signoff/pending.

The switches keep the smallest width, because each charges its node within a fifth of its window at ss, -40 °C and 1.08 V. MSW2 is 0.15/0.13 um. This kit's NMOS leaks less when short: at ff, 125 °C and 0.7 V a 0.15 um wide device passes 1.66 nA at 0.13 um against 7.75 nA at 4 um. That current runs through MDIO2 until MHD2 opens, and the diode's drop on it sets where OUT2 rests against MLD2's edge. MSW1 is 0.15/0.25 um. Once the stage 1 hold is open, its off current lifts VX1, so that at 125 °C MHP1's junction on VB1 is less forward-biased and takes less charge off CSTR1. That holds the charge row on slow transistors at 125 °C and 1.08 V with bcs MIM plates (1.077 mV/e in CI run ci77). MDIO1 is 0.15/3 um, from the spec, so that OUT1 rests lower and MIN1 and MCAS1 keep room at 1.08 V. MDIO2 is 0.3/1.0 um, twice the smallest width from the spec and the shortest length, which lets VB2 come closer to its level by the hold at ss, -40 °C, so that OUT2 rests clear of MLD2's edge there. The sizer's overshoot measure gives it 160 % of the stage 2 current at ss, -40 °C and 1.32 V, which the spec allows, and its margin step does not see the benefit, which the extracted cell shows (runs/hot_drift.md). At the smallest width with the 2 um length that the 80 % limit gave, OUT2 rose to MLD2's edge at ff, 27 °C and 1.32 V and the gain read 49.2 dB.

The hold devices are 0.15/0.13 um, the least charge at opening. The stage 1 hold has its PMOS, because on the sizing before the hot drift balance VB1 had to reach about 0.66 V at ss, -40 °C and 1.08 V, more than an NMOS with its gate at VDD passes there. With MLD1 at 8.1 S/A VB1 freezes at 0.49 V at that corner (ac bench, CI run ci56), and the hold is kept as drawn. MHP1 sits in its own n-well tied to VX1, so that no junction to the supply leaks into VB1 at the hot corners. Once the hold is open, VX1 ends the frame about 42 mV below VB1 at ss, 125 °C (the selfbias deck of ``signoff sim`` at ss_hot on this cell, run again with the terminal currents saved, 25 Dec), so MHP1's drain junction on VB1 is slightly forward-biased and adds about 1 pA to the current out of VB1. OUT1 drifts 14.1 mV over the frame there (CI run ci77), against 11.5 mV with the NMOS hold alone (CI run ci40, an earlier sizing). The timer sinks are 0.2/12 um, narrow so that VTIM sits at 0.16 V to 0.18 V at the locked corners, several kT/q above VSS, with 2.4 um² of gate for matching. The first inverter of each timer (0.405/0.5 um PMOS, 0.15/2 um NMOS) is sized for a threshold of half the supply at tt and starved against its crowbar current on the slow ramp. CT1 and CT2 are 4.2 um by 4.2 um of cap_cmim, 27.1 fF.

Each CSTR is 11 um by 21.06 um of cap_cmim, 350.1 fF. CC is 4.2 um by 4.2 um, 27.1 fF, for a division of 0.85 onto IN2, which has 1.8 fF of MIN2 gate and about 3 fF of wiring. CC has its top plate on IN2, CSTR1 on VB1 and CSTR2 on VB2.

Charge gain by eq. 3
--------------------

With C_in plus the MIN1 gate at about 37 fF, C_p at 0.15 fF and a stage 1 gain of 39, eq. 3 of "Design and operation of self-biased high-gain amplifier arrays for photon-counting sensors" gives C_eq = 1.10 fF, or 0.145 mV/e at OUT1 (the sizer's figure at tt). The extracted layout has had no capacitor from IN to OUT2 or N2 (c_in_out2_af and c_in_n2_af in the charge bench), so the in-phase term -C_f(A - 1) is zero; at its budgets (0.02 fF to OUT2 and 0.3 fF to N2) the sizer holds its sum under the input capacitance at every locked corner. CC passes 0.85 of OUT1 to IN2 and stage 2 adds 15.5, so the charge gain is about 0.145 × 0.85 × 15.5, or 1.92 mV/e, and 100 electrons move OUT2 by about 192 mV. The two-stage bandwidth is about 170 kHz at tt (f3db_khz), so one microsecond after injection OUT2 has not yet reached its step, and the frame-end reading is the larger one.

Leakage into IN
---------------

The plan budgets about 2 fA of net and 14 fA of gross current into IN, and about 45 fA of net current at VB1 (design review 27 and 30). The sizer's balance step compares the gate currents with these budgets at each locked corner, as the tables' drawn columns give them for each device at its own width with pre_layout=0, which the leakage check holds within 10 % of single devices (make leakage). With the lean MIN1 its gate passes 0.15 pA to 0.56 pA into IN, 11 to 40 times the gross budget, and the net leakage at VB1 is 4.5 pA to 7.8 pA, 100 to 174 times the VB1 budget. MIN2's gate passes 0.25 pA to 0.76 pA into IN2 once the clamp opens, which by itself moves OUT2 by 11 mV to 35 mV over the frame.

With the delayed hold these currents no longer shift a loop's balance. They ramp the floating nodes instead, and the design lets the ramps of IN and VB1 cancel at OUT1 (see Delayed hold). The gross currents stay far over the noise budget, and the input_noise stretch row is further from its 3 e than before, because the loops no longer filter the gate shot noise.

Benches
-------

The benches are Tcl deck writers in benches/, run by signoff as command benches on the extracted netlist at every locked corner. Each finds the cell's ports in the netlist it is given, adds the bias lines, clocks, C_in and the 2 pF column line of benches/frame.spice and benches/frame.tcl, runs ngspice with one thread, and prints its figures as name = value. Each also has an xschem testbench for the schematic (see Testbenches).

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
     - \|OUT2/IN\| at 3 kHz with IN held at its frame-end level and VB1, VB2 and IN2 held for the operating point only, so that the diode loops act
   * - ac
     - gain_held_db
     - the same gain with VB1 and VB2 also held at 3 kHz, the diode loops open
   * - ac
     - step_gain
     - signed OUT2 change per volt 50 us after a 10 uV step on IN with VB1 and VB2 held, less the change over the 50 us before the step, as a second reading of gain_held_db; at ss_hot the drift before the step does not stand for the drift after it, and the reading moves between runs (runs/vtim_shared.md)
   * - ac
     - stage1_gain_db, stage2_gain_db
     - \|OUT1/IN\| and \|OUT2/IN2\| at 3 kHz with the loops in place
   * - ac
     - stage1_held_db, stage2_held_db, f_low_held_hz
     - the same with VB1 and VB2 held, and the 3 dB point below 3 kHz of gain_held_db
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
     - the 3 dB point of gain_db below 3 kHz, and that of gain_held_db above it
   * - ac
     - op_agreement_mv
     - largest difference of OUT1 and OUT2 between .op and the frame end; at 10 mV or more the bench gives no gain
   * - noise
     - input_noise_e
     - rms in electrons of the difference of two OUT2 samples 100 us apart, from .noise at the frame-end bias with IN, VB1, VB2 and IN2 held for the operating point only, divided by the charge gain
   * - noise
     - noise_gain_mv_per_e
     - the charge gain of that division, the greatest over frequency of \|OUT2/I(IN)\| times 2 pi f times q
   * - noise
     - input_noise_held_e, noise_gain_held_mv_per_e
     - the same with VB1 and VB2 also held at every frequency, the configuration of eq. 5
   * - noise
     - out2_noise_mv, out2_noise_held_mv
     - the two-sample rms at OUT2 in each configuration
   * - noise
     - in_gross_fa, in_net_fa, in_shot_e
     - sum of the magnitudes and sum of the currents into IN from every transistor terminal on IN at the operating point, and sqrt(I_gross 100 us / q)
   * - noise
     - gm_min1_us, gm_mld1_us, go2_us
     - the operating point that eq. 5 needs, go2 being MLD2's gds plus MCAS2's gds times MIN2's gds over MCAS2's gm
   * - every transient bench, noise
     - vb1_noise_uv, vb2_noise_uv
     - rms noise of VB1 and VB2 from .noise at the frozen bias of the instant of each draw, IN held and the diode loop in place
   * - every transient bench, noise
     - ktc_vb1_rms_uv, ktc_vb2_rms_uv
     - the frozen part of that noise, from the hold, shut-off diode and bias switch of the node, which the draw is sized from
   * - every transient bench
     - ktc_vb1_uv, ktc_vb2_uv, ktc_vb1_step_uv, ktc_vb2_step_uv
     - the kT/C value drawn for the run, and the step it put on its node, less the node's own slope over the 200 ns before
   * - spread
     - ktc_vb1_ratio, ktc_vb2_ratio
     - rms over the 40 samples of each drawn value over the rms it was drawn with, held to 0.8 to 1.2 by two of the project's own rows
   * - spread
     - gain_spread_pct
     - (max - min) / mean of the linear gain 10^(gain_db/20) of the ac bench over 40 mismatch samples at tt, in percent
   * - spread
     - gain_mean_db, gain_min_db, gain_max_db
     - the mean of the linear gain in dB, and the least and greatest gain_db with the seed of each
   * - spread
     - gain_held_spread_pct
     - the same spread of gain_held_db

Each of IN, VB1, VB2 and IN2 has two holds, switched from 1e30 Ohm after the transient, and the clocks are held at their frame-end levels for the analyses that follow. The direct hold is 1 Ohm and fixes the node at every frequency. The DC hold is 1 MOhm in series with 1e13 H, so that the node is held for .op and free above a fraction of a hertz. A 1 TOhm hold would move a node by a volt for each picoampere that leaks into it. The ac bench holds IN directly and VB1, VB2 and IN2 for DC, so gain_db is read with the diode loops in place (design review 31), and it then closes the direct holds of VB1 and VB2 for gain_held_db and the step run. The frame transient runs at reltol 1e-5, where the deck's 1e-4 moved gain_db by 0.08 dB at ff with wcs passives, -40 °C and 1.32 V for 0.02 fF on T1 (record of the ac bench's frame tolerance). Each sweep counts only from an operating point within 10 mV of the frame end on OUT1 and OUT2, and the step run only when its first point puts OUT2 within 10 mV of it; the two sweeps' operating points and the step run take SPICE's reltol 1e-3 and 1000 iterations, where the deck's 1e-4 failed some points with 32 cells, and the step run keeps the kT/C draws' windows shut (record of the gain at ss, -40 °C with VTIM shared by many cells). The step run also takes up to 1000 iterations at each time point and pivrel 1e-2, where with the frame at 1e-5 two orders of the netlist's lines stopped it at its first point with 32 cells (record of the ac bench's frame tolerance). tb_ac and tb_spread make the same three checks with the same settings and print no figures when one fails. The prediction check reads the stage gains with IN, VB1 and VB2 held directly, as the sizer computes them.

gain_db was compared once with a second reading of the same configuration. A 10 uV sine at 3 kHz on IN, with the loops free and read by correlation over two cycles after one cycle of settling, gave 31.97 dB against 31.99 dB from .ac at tt on the extracted cell, with the sine reading of commit e5d5ab6, before the kT/C draw was added (runs/ac_sine.md). A step cannot stand in here, because the loops remove it within about 20 us. The sine transient needed ngspice's gear method, stalled at ss 125 °C and, with the kT/C draw in the deck, stops at its first time point, so it was taken out of the bench and the comparison has not been repeated on the present deck.

With the bench parameter cells set to N, the ac bench puts N cells on VTIM and on the other lines that the cells share (the clocks, VRST, VRST2, VCASP, VCASN and the cell supply). It simulates the measured cell and one neighbour with its own IN, OUT1, OUT2, VB1, VB2 and IN2, and draws the neighbour's current from each shared line N - 2 more times, through a 0 V meter and a current-controlled current source. With the mismatch off every cell but the measured one sees the same nets, so the copies stand for cells simulated one by one: the two readings agree within 0.013 dB with 3 cells and within 0.11 dB with 8 (runs/vtim_shared.md). A deck of 32 cells simulated one by one does not finish within signoff's 10 minutes; with copies a run takes about 45 s.

The charge bench places three cells in one deck, one with 50 electrons, one with 100 and one without, all with the same bias lines and clocks, so that drift and leakage cancel in the differences. The electrons leave IN as a 10 ns current pulse 20 us after PHI_C2 falls. Reading each step again at the frame end and taking the second 50 electrons on their own follows design review 13 and 14, so that a step that decays within the frame, or one that clips at the OUT2 swing, cannot pass.

The coupling sum was compared once with the capacitor list of the extracted tt netlist. IN to VDD has three capacitors there, 121.6 aF, 121.6 aF and 243.2 aF, or 486.4 aF, and the bench's sum gives 486.42 aF. IN to OUT2, OUT1 and N2 have no capacitor in that netlist.

The spread bench runs the ac bench as a child process for each of 40 mismatch samples, two at a time, each in a folder of its own under the run folder. Its header is the one signoff gives with the mos, res, cap and hbt sections replaced by their _mismatch sections and the seed set to the sample number, which is how signoff draws its own samples, so sample N of the spread bench is signoff's sample N of the ac bench. A sample that fails, or prints no readable gain_db, fails the bench. The spread is taken on the linear gain because the row is about the two-stage voltage gain, and the bench prints every sample's gain on a line of its own. Its only row names tt, so signoff runs it at tt alone. The spread was compared once with awk on the 40 gains that a tt run printed, which gives 331.864 %, the same as the bench (tests/spread.test).

``make mc SAMPLES=N CORNER=C`` runs N mismatch samples of the selfbias and ac benches at one corner with ``signoff sim`` and then benches/mc_summary.tcl, which reads each sample's command.log and prints the least saturation margin, the spread of gain_db and gain_held_db by the spread bench's computation, and the samples that gave no figure or missed the saturation or gain row. runs/mc_tt_200.md records 200 samples at tt.

The noise bench runs the self-bias transient, holds IN, VB1, VB2 and IN2 for the operating point only and runs .noise from 1 Hz to 1 GHz, so IN floats at the noise frequencies and the shot noise of the gate current into it counts (design review 27). The output density is weighted by 4 sin^2(pi f T) for two samples T = 100 us apart and integrated exactly over each interval of the sweep, on a density taken as linear between points. The weighting was tested against white noise through one pole, whose two-sample variance is pi S0 fc (1 - exp(-2 pi fc T)), and against the shot noise of 14 fA on a node, which gives sqrt(I T / q) = 2.96 e (tests/noise.test). The electrons are the OUT2 rms over the greatest charge gain of the sweep. With VB1 and VB2 held the bench gives 39.5 e at tt, against 31.0 e from the white term of eq. 5 and the q I tau term of 1.53 pA into IN, evaluated at the simulated operating point (runs/noise_check.md). The rest is flicker noise, which eq. 5 leaves out.

Every transient bench applies a frozen kT/C draw to VB1 and VB2. A separate ngspice run takes the self-bias transient to the later of the two draws and runs .noise on each node with IN held and the diode loops in place. Without the hold the .noise of VB1 is taken at the frozen bias 200 ns before PHI_C2 rises and that of VB2 at the end of its 2 us settling window, where each draw is applied. With the hold each is taken 1.8 us after the node's clock is released, while the hold still conducts, and the draws follow at the same 200 ns before PHI_C2 rises and 4.5 us after PHI_C2 falls. Each .noise sets both holds of every node (frame::close_hold), so that the direct holds of the VB1 run do not stay on VB2 and IN2 for the VB2 run (design review 32). The main deck then holds one Gaussian draw for each node from a trrandom source seeded by the sample's seed, and delivers C_str times the draw as a charge in 20 ns at that instant, after the node's discharge (design review 16). The charge bench's three cells share one draw. trnoise, which the specification names, draws a new value on every ngspice run whatever the seed, so it cannot give a fixed seed per sample, and this stays on signoff/pending.

The draw is sized from the part of the node's noise that freezes, not from its total (design review 33). While the diode loop acts, VB1 follows the noise of MIN1 and MLD1 at low frequency, and at the freeze the loop holds OUT1 at its balance, so that part is not stored. What is stored is the noise of the elements that set the node once the loop slows or opens, the shut-off diode and the bias switch. With the hold these two sit behind the hold transistor (MHD1, MHD2), whose part is counted with theirs. Each .noise asks ngspice for its per-device summary, and the bench takes the parts of MDIO1 and MSW1 on VB1, and of MDIO2 and MSW2 on VB2, found in the netlist by their nets, and adds them in quadrature. A device with several instances in the extracted netlist adds its instances the same way. A missing summary, device or value, or a summary line that is not a figure, fails the bench. Both streams of ngspice are kept in separate files (.out and .err), because a note on stderr can otherwise land inside a printed summary line.

.. list-table::
   :header-rows: 1

   * - Node, paper's cell at tt on the schematic, from 1 Hz
     - Total
     - Diode
     - Switch
     - Frozen part, drawn
   * - VB1
     - 267.6 uV (MIN1 263.5 uV)
     - MDIO1 13.50 uV
     - MSW1 1.00 uV
     - 13.53 uV
   * - VB2
     - 478.6 uV
     - MDIO2 22.03 uV
     - MSW2 29.02 uV
     - 36.44 uV

The frozen part of VB1 was compared with sqrt(n kT / (2 C_str (1 + A))) on the schematic of the paper's cell at tt, with n = I_D / (g_m kT/q) = 1.159 from MDIO1's operating point at the freeze and A = 30.8, the gain from VB1 to OUT1 with the loop in place. The .noise keeps the share 1 - (2 / pi) atan(f_low / f_c) of that variance, where f_c = (1 + A) g_m / (2 pi C_str) = 51.3 kHz is the loop's pole and f_low = 41.9 kHz the start of the band, so the hand value is 11.03 uV against 10.16 uV from the bench, a ratio of 0.92. With the band from 1 Hz the same run gave 14.68 uV against 13.64 uV (benches/ktc_check.tcl, held within 25 % by tests/ktc_check.test, record in runs/ktc_check.md). A read with VB1 held directly gives a higher gain, because the diode no longer closes the loop through the node and IN's ac source reaches OUT1 as well, so it is not the A of the loop. The node's total equals the quadrature sum of every device's and resistor's part of the summary within 0.001 % on both nodes. The sum counts the resistors inside the capacitor models and, on the extracted cell, the wires, whose names hold dots and which the parse left out before. MDIO1's part is 8.5 uV of channel noise, 5.4 uV of gate shot noise and 0.7 uV of flicker noise, and the hand value counts the channel noise only.

Each .noise starts at 1 / (2 pi t), where t is the time the node has been free of its bias clock when it freezes, because slower noise cannot have built up on it since the clock set it (frame::ktc_lowest). Without the hold t runs from the release of the node's clock to its draw, 3.8 us for VB1 and 2 us for VB2. With the hold it runs to the hold's opening, after which the node floats. The kT/C run measures the opening in its own transient, as the fall of the hold's gate (H1N, H2) through half the cell supply, and a free time that ends after the draw, or before the .noise while the hold should still conduct, fails the bench. The holds open 2.82 us to 3.01 us after their clocks on the schematic and 3.26 us to 3.60 us on the extracted cell, so the bands start at 53 kHz to 56 kHz and 44 kHz to 49 kHz.

With the band from 1 Hz the frozen part of either node was almost all the part of its hold, the shot noise of the hold's gate current into the node at tt and ff_cold and of its junction leakage at ss_hot, and nearly all of it lay far below 1 / (2 pi t). At ff_cold it gave 15.2 uV on VB2, against the 449 uV that CI run ci24 showed on the cell before the hold, where MSW2's flicker and channel noise set it. From the node's free time the draws are below 1 uV at every corner. Frozen part and total of each node from ``signoff sim signoff/pixel_amp.toml noise --corner tt,ss_hot,ff_cold --samples 0``, with ``--schematic`` for the schematic:

.. list-table::
   :header-rows: 1

   * - Corner, netlist
     - VB1 from 1 Hz
     - VB1 from 1 / (2 pi t)
     - VB2 from 1 Hz
     - VB2 from 1 / (2 pi t)
   * - tt, schematic
     - 7.35 / 158.0 uV
     - 0.109 / 15.2 uV
     - 12.17 / 1500.5 uV
     - 0.180 / 239.5 uV
   * - ss_hot, schematic
     - 27.73 / 159.5 uV
     - 0.320 / 17.4 uV
     - 38.65 / 1232.1 uV
     - 0.331 / 169.5 uV
   * - ff_cold, schematic
     - 7.63 / 158.6 uV
     - 0.141 / 14.0 uV
     - 15.18 / 1589.3 uV
     - 0.367 / 255.7 uV
   * - tt, extracted
     - 6.05 / 156.7 uV
     - 0.250 / 24.5 uV
     - 11.93 / 1153.0 uV
     - 0.309 / 217.0 uV
   * - ss_hot, extracted
     - 30.35 / 160.5 uV
     - 0.654 / 29.1 uV
     - 48.17 / 964.7 uV
     - 0.560 / 157.1 uV
   * - ff_cold, extracted
     - 6.24 / 156.0 uV
     - 0.203 / 21.9 uV
     - 13.15 / 1426.8 uV
     - 0.384 / 233.6 uV

The cut at 1 / (2 pi t) is a rule of thumb. For a node that only integrates a white current over t, the exact variance is pi times what the band above that frequency holds, so where the loop is much slower than t the draw is about 0.56 of the rms that the current builds up. The hand check of the ff_cold figure of VB2 is in runs/ktc_check.md.

Testbenches
-----------

Each bench has an xschem testbench in xschem/ that runs the same analyses on the schematic at tt, 27 °C and 1.2 V. A testbench draws the cell as XDUT from pixel_amp.sym, with CIN of 36 fF on IN and CCOL of 2 pF on OUT2, and the bias frame as XBIAS from pixel_bias.sym. pixel_bias.sch holds the four replica diodes and reference currents of benches/frame.spice and the timer diode MBTIM with its reference, which benches/frame.spice draws as its own subcircuit timer_bias, with the sizes and currents read from design/pixel_amp.sizes as in pixel_amp.sch. The testbenches set gmin to 1e-15 S, as the benches' headers do. The supplies VSTEP, VCELL and VBIAS, the clocks VPHIRST, VPHIC1 and VPHIC2 and the kT/C draw sources VKTC, VKTCW and BKTC of each bias node are drawn with the xschem device symbols under the names that benches/frame.tcl gives them. XBIAS comes before XDUT in every testbench, as in the bench decks, so a mismatch seed draws the same sample in both.

Three code blocks complete a testbench. MODELS loads the kit's tt sections of cornerMOSlv.lib and cornerCAP.lib. SETUP holds the clock sequence, the kT/C instants and window, C_str and the rms of the two draws as .param lines, and passes the ones that the control section reads through .csparam. CONTROL runs the bench's analyses in ngspice's control language and echoes each figure under the bench's name as name = value.

``make testbenches`` netlists every testbench into build/testbenches and writes a .spiceinit there that sets one thread and loads the PSP model, so ``cd build/testbenches && ngspice -b tb_ac.spice`` runs one. The target fails on a netlist with an unresolved attribute, a missing symbol, an unconnected pin, or no .control, .endc or .end. ``make unit`` and ``make test`` build it first.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Figures
   * - tb_selfbias
     - one frame
     - sat_margin_v and sat_*_v for the six amplifier transistors, settle_us, settle_from_c1_us, idd_ua, out1_drift_mv, in_drift_mv, final_out1_v, final_out2_v, ktc figures
   * - tb_ac
     - one frame, .op and two .ac sweeps at the frozen frame end (diode loops in place, then VB1 and VB2 held), then a 10 uV step on IN
     - gain_db, gain_held_db, step_gain, step_drift_mv, stage1 and stage2 gains in both sweeps, f3db_khz, f_low_hz, f_low_held_hz, op_agreement_mv, ktc figures
   * - tb_charge
     - one frame of three cells, XDUT, XDUT_50 and XDUT_100, with 50 and 100 electrons taken off IN 20 us after PHI_C2 falls
     - gain_mv_per_e and the four readings behind it, out1_uv_per_e, hold_us, ktc figures
   * - tb_noise
     - one frame, .op with IN held for DC only, and .noise of OUT2 with the loops in place and with VB1 and VB2 held
     - input_noise_e, input_noise_held_e, out2_noise_mv, out2_noise_held_mv, noise_gain_mv_per_e, noise_gain_held_mv_per_e, in_gross_fa, in_net_fa, in_shot_e, vb1_noise_uv, vb2_noise_uv
   * - tb_supply
     - one frame with a 50 mV step of VSTEP 20 us after PHI_C2 falls
     - out2_step_mv, out2_peak_mv, out1_step_mv, out2_drift_mv, ktc figures
   * - tb_spread
     - tb_ac with the kit's mismatch sections, one sample for the seed in SETUP
     - as tb_ac

The ktc figures are ktc_vb1_uv, ktc_vb1_step_uv, vb1_noise_uv, ktc_vb1_rms_uv and the same four for VB2. The control section computes the two-sample weighting of the noise bench, the settling crossing and the 3 dB corners itself, so a testbench needs no Tcl step after ngspice. The corners are interpolated linearly in frequency where the bench interpolates in log frequency, which moves them by less than 0.2 %.

A few bench outputs have no counterpart. The charge bench's couplings c_in_out2_af, c_in_out1_af and c_in_n2_af sum the capacitors of the extracted netlist, and the schematic has none. The text lines "worst device" and "smallest gain" are left out, since the device or reading behind the least figure can be seen from the figures beside it. The sine reading of ``make ac-sine`` is not in tb_ac.

Each kT/C draw is sized from the frozen part of its node, the .noise of the stage's hold, shut-off diode and bias switch (MHD1, MHP1, MDIO1 and MSW1 for VB1, MHD2, MDIO2 and MSW2 for VB2), and the node's whole .noise is printed beside it. Both come from params in SETUP that hold what the noise bench printed at tt on the schematic of the cell as sized now:

.. list-table::
   :header-rows: 1

   * - Param
     - Printed as
     - Value
   * - vb1_noise
     - vb1_noise_uv
     - 20.583 uV
   * - ktc_vb1_rms
     - ktc_vb1_rms_uv
     - 0.33604 uV
   * - vb2_noise
     - vb2_noise_uv
     - 179.22 uV
   * - ktc_vb2_rms
     - ktc_vb2_rms_uv
     - 0.18090 uV

The test ktc-rms-follows-noise-bench holds the totals of every testbench to the total, and its rms params to the frozen part, of a fresh run of frame::ktc_noise within 1 %. The bench computes them again for each corner and netlist. The draw comes from a trrandom source that repeats with .option seed, as in the benches.

tb_spread draws the sample of .option seed in SETUP. signoff gives the samples of a row the seeds 1 to N, and with the same seed the ac bench on the schematic netlist draws the same sample, as the comparison at seed 1 shows. The extracted cell lists its devices in another order, so its sample of the same seed is a different draw.

Comparison with the command benches
-----------------------------------

tests/testbench.test runs each netlisted testbench and its command bench at tt on build/pixel_amp.spice, each in its own folder under build/unit/testbench, and compares every figure that the testbench prints. Both sides run without a kT/C draw, the bench through a frame::ktc_noise that returns a zero total and frozen part for each node, and the testbench with vb1_noise, vb2_noise, ktc_vb1_rms and ktc_vb2_rms set to zero in the copy it runs. tb_spread is compared with the ac bench under a header of the kit's mismatch sections at seed 1. A figure that either side does not print, or prints as something other than a number, fails the test, and so does a bench figure that the testbench lacks unless it is one of the three couplings. A copy of tb_noise with CIN at 72 fF must fail the comparison, and does on input_noise_e, noise_gain_mv_per_e and eight other figures. The file runs in about 30 s on one core.

.. list-table::
   :header-rows: 1

   * - Unit
     - Allowed difference
     - Largest difference found on the paper's cell
   * - V (_v)
     - 1 % or 0.5 mV
     - 2 uV (sat_mcas1_v)
   * - mV (_mv)
     - 1 % or 0.5 mV
     - 0.011 mV (step_drift_mv of tb_spread)
   * - uV (_uv)
     - 1 % or 0.5 uV
     - 0.0003 uV (ktc_vb1_step_uv of tb_charge)
   * - dB (_db)
     - 0.2 dB
     - 0.0004 dB (gain_db of tb_spread)
   * - kHz and Hz
     - 1 % or 0.01 of the unit
     - 0.17 % (f_low_held_hz of tb_spread)
   * - us (_us)
     - 1 % or 0.1 us
     - 0.001 us (settle_us)
   * - uA (_ua)
     - 1 % or 0.01 uA
     - 0.00004 uA (idd_ua)
   * - fA (_fa)
     - 1 % or 1 fA
     - 0.04 fA (in_gross_fa)
   * - electrons (_e)
     - 1 % or 0.01 e
     - 0.0003 e (input_noise_held_e)
   * - mV/e
     - 1 % or 0.0001 mV/e
     - 0.000026 mV/e (gain_100e_end_mv_per_e)
   * - uV/e
     - 1 % or 0.1 uV/e
     - 0.003 uV/e (out1_uv_per_e)
   * - step_gain
     - 1 % or 1
     - 0.42 % (tb_ac)

On the paper's cell the frame-end charge gains were a few microvolts of OUT2 per electron, so their floor of 0.0001 mV/e decided them. On the cell with the delayed hold the two decks freeze slightly different bias points when the timers open the holds. On the cell as it stands the selfbias, ac and spread comparisons pass. The ac bench and tb_ac read step_gain 172.1 and 173.5 at tt on the schematic (make unit in CI run ci77), 0.8 % apart. The noise bench and tb_noise read out2_noise_mv, out2_noise_held_mv and both noise gains 1.0 % to 1.1 % apart, against the 1 % allowed, so noise-agrees stays in as a listed miss in tests/misses.txt, and the cause of the difference was not traced.

The testbenches as deck benches
-------------------------------

None of the testbenches can serve signoff as a deck bench as it stands. SETUP sets .temp 27, which signoff rejects at any other corner, and .option seed=1, which would fix every mismatch sample of a spread row to the same draw. The kT/C rms are constants for tt on the schematic, where the command benches take them from a .noise run of the same corner and netlist. tb_selfbias reads the margins and tb_noise the currents into IN from device names of the schematic, which the extracted cell renumbers, so those need ``--schematic`` or the command bench's search by nets. tb_charge cannot give the couplings, which come from the extracted netlist, though a post script could. tb_supply is the nearest to a deck bench once .temp and .option seed leave SETUP, if its kT/C figures are left out, which every transient bench must carry. For these reasons every bench stays a command bench and the testbenches are compared with them.

Extracted results
-----------------

The figures below are from CI run ci77 (runs/ci-time.md), of the cell with MSW1 at 0.15/0.25 um, on the Magic extraction with resistance and capacitance, without mismatch, with the kT/C draw of each corner's seed 1 applied in every transient bench. The supply current is from the 1.32 V runs, the rest at each corner's own supply. The figures of the paper's cell (CI run ci27) are in the history of this file and under Selfbias study.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 °C
     - ss, 1.08 V, 125 °C
     - ff, 1.32 V, -40 °C
     - Row
   * - sat_margin_v
     - 0.070 MIN2
     - -0.033 MCAS2
     - 0.030 MIN2
     - at least 0.05
   * - gain_db
     - 54.8
     - 57.3
     - 53.5
     - at least 50
   * - gain_held_db
     - 56.7
     - 59.1
     - 55.5
     - at least 50, the project's own row
   * - idd_ua at 1.32 V
     - 8.21
     - 8.95
     - 7.62
     - at most 20
   * - settle_us
     - 97.0
     - 95.7
     - 97.9
     - at most 2
   * - gain_mv_per_e, the least reading
     - 1.51
     - 1.32
     - 1.55
     - at least 1
   * - charge gain at the frame end, 50 e / 100 e (mV/e)
     - 2.50 / 3.03
     - 2.08 / 1.32
     - 2.08 / 2.52
     -
   * - out1_drift_mv
     - 9.9
     - 14.1
     - 11.3
     -
   * - final_out2_v
     - 0.867
     - 0.489
     - 1.029
     -
   * - input_noise_e
     - 66.4
     - 77.9
     - 58.8
     - at most 3, stretch

Project rows hold the gain and charge rows where the locked corners do not reach. gain_ss_cold and charge_gain_ss_cold run ss with wcs passives at 1.08 V from -40 °C to 0 °C, where the stage 1 bias is the hardest to reach. gain_hot and charge_gain_hot run 125 °C on every process at both supply ends, gain_ff_105 and charge_gain_ff_105 run ff at 105 °C and 1.2 V, and gain_vtim_shared runs ss at -40 °C on four supplies with 3, 8 and 32 cells on VTIM and the other shared lines. The corners ff_typ and ff_wcs put typical and wcs MIM plates with fast transistors, and ss_bcs bcs plates with slow ones. The specification's rows that bind at every corner also run, with one cell, at ff_typ and ff_wcs at -40 °C and 1.32 V and at ss_bcs at -40 °C and 1.08 V. At ff_wcs the gain row fails once three or more cells share the bias lines, and gain_ff_shared holds that point with 3, 8 and 32 cells at ff_typ and ff_wcs. gain_mim and charge_gain_mim run ff_typ and ff_wcs at 27 °C on both supply ends, and charge_gain_ss_bcs runs ss_bcs at 125 °C and 1.08 V. In the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Least reading
     - Where
     - Greatest reading
   * - gain_ss_cold
     - 51.93 dB
     - -40 °C
     - 53.87 dB
   * - charge_gain_ss_cold
     - 1.251 mV/e
     - -40 °C
     - 1.352 mV/e
   * - gain_hot
     - 56.49 dB
     - ff, 1.08 V
     - 59.10 dB
   * - charge_gain_hot
     - 1.143 mV/e
     - ff, 1.08 V
     - 1.481 mV/e
   * - gain_ff_105
     - 55.35 dB
     -
     -
   * - charge_gain_ff_105
     - 1.265 mV/e
     -
     -
   * - gain_vtim_shared
     - 51.10 dB
     - 8 cells, 1.32 V
     - 56.00 dB (32 cells, 1.08 V)
   * - gain_mim
     - 44.12 dB
     - wcs plates, 1.32 V
     - 49.28 dB (typical plates, 1.08 V)
   * - charge_gain_mim
     - 0.861 mV/e
     - wcs plates, 1.32 V
     - 1.478 mV/e (typical plates, 1.08 V)
   * - charge_gain_ss_bcs
     - 1.077 mV/e
     -
     -

With one cell on the bias lines the charge and gain rows are met wherever they are run with each locked corner's passives, with bcs MIM plates on fast and on slow transistors, and the supply row at the three locked corners. On fast transistors the gain row fails with wcs MIM plates from 0 °C to 85 °C, and with typical plates at 27 °C and 50 °C and, on 1.32 V, at 0 °C and 85 °C. With wcs plates the charge row fails from 27 °C to 85 °C. These are out of reach of the cell's sizing. OUT1's frozen drift is the IN ramp on C_in, which no plate corner moves, less the VB1 ramp on CSTR1, a MIM plate. Typical and wcs plates shrink the VB1 ramp, so on fast transistors OUT1 falls further over the frame and OUT2 reaches MLD2's edge. A VB1 ramp large enough to hold them takes OUT2 to the floor of stage 2 at 125 °C with bcs plates, because MLD1's gate current also grows faster with temperature than MIN1's (record of the MIM plates against the transistors, which gives the figures and the attempts).

With cells sharing the bias lines the gain row also fails on fast transistors with bcs MIM plates at 125 °C with 32 cells, at the low end of the OUT2 range. Each line comes from one diode of the array's bias block and settles slowly after the cells' clock edges, most of all VTIM, which carries 5.8 nA. The stage 1 timers then run faster, and OUT2 ends the frame higher at -40 °C and lower at 125 °C than with one cell. gain_ff_shared is out of reach of the cell, and no row holds the hot case (record of the gain on fast transistors with the bias lines shared, which gives the figures and the attempts).

The charge row is read at its smallest of four readings: 50 and 100 electrons, 1 us after injection and at the frame end. At tt and ff, -40 °C the least is the 1 us reading, because the two-stage bandwidth (91 kHz to 138 kHz) leaves OUT2 short of its step then. At ss, 125 °C OUT1 drifts up 14 mV over the frame and OUT2 ends it at 0.489 V, so the 100 electron cell runs near the floor of stage 2 and its frame-end reading, 1.32 mV/e, is the least.

Over 40 mismatch samples at each corner 79 of the 120 samples are under 50 mV of saturation margin (5 at tt, 38 at ss, 125 °C and 36 at ff, -40 °C), the least -0.114 V at ss, 125 °C (sample 13, MCAS2). The gain spreads 62.9 % over the 40 tt samples (50.9 dB at seed 19 to 56.8 dB at seed 13). settle_us stays near the frame length, because OUT2 follows what is left of the frozen drift for the whole frame. The cell is 29.21 um by 28.26 um. The load_min_length fault is caught on the gain row, and the output_near_input fault, an OUT2 wire beside IN with 615 aF of extracted coupling, on the charge row (0.002 mV/e at tt in a run of the layout of 23 Dec).

Selfbias study
--------------

After a bias clock falls, VB relaxes through the diode, which is then the only element that ties VB to the stage output. While the diode conducts, its loop settles the bias and removes a held step with one time constant, C_str / ((1 + A)·g_d), so the settling row and the charge row pull against each other. The study measures that law on the extracted cell and tries three ways to break it: a designed balance current, leakage-lean gates and a delayed hold with them. The third is the configuration that ships (see Delayed hold).

How the study is run
~~~~~~~~~~~~~~~~~~~~

``make study`` runs benches/study.tcl, which runs the selfbias, charge, ac, noise and hold benches through ``signoff sim`` on the extracted cell at the three locked corners, each with the bench parameter ``balance`` swept over none, 10 pA, 30 pA, 100 pA, 300 pA, 1 nA, 3 nA and 10 nA. The balance is taken from the bias lines, so that it follows a reference current and not an off-state leak: an ideal reference in the bench feeds a diode-connected 0.5/5 um PMOS and NMOS, whose mirror outputs pull VB1 up from the cell supply and VB2 down to VSS. A 0 V source in series with each output reads the current delivered (balance1_pa, balance2_pa). For 10 pA the PMOS delivers 10.5 pA at tt, 11.3 pA at ff, -40 °C and 38 pA at ss, 125 °C, where its own leakage adds. The NMOS adds more, so 10 pA gives 81 pA at tt and 792 pA at ss, 125 °C. The sizer's predictions use the delivered currents. At balance none the benches were those of CI, and their figures equalled CI run ci27's. These runs were made on the paper's cell at commit b5ccc85 with ngspice's default gmin (see Simulator setting); on today's cell the holds open the loops 2.8 us after each clock, so a balance no longer acts during the frame and ``make study`` is not rerun.

The study writes runs/selfbias_study.tsv (one row per corner and balance) and draws doc/selfbias_tradeoff.svg from it with doc/tradeoff_plot.tcl. Both files are generated and committed with their generators. The figures below are from the study run of 23 Dec on commit b5ccc85 (runs/selfbias_study.md).

The hold bench (benches/hold.tcl) places three cells in one deck, as the charge bench does. One gets 100 electrons on IN 20 us after PHI_C2 falls, one gets 400 electrons off IN2 at the same time, and one gets nothing. Each stage's time constant is fitted to ln|difference| of its own output against the bare cell, from the peak of the response within 10 us of the injection until the difference falls to 1/e (hold1_tau_us from OUT1, hold2_tau_us from OUT2). It also prints each diode's forward voltage 1 us after the injection and at the frame end. The bench runs only in the study. It has no xschem testbench and no row in CI.

The law, measured
~~~~~~~~~~~~~~~~~

The table gives each stage's fitted time constant against the sizer's prediction at the delivered currents (``kaypixelsizer balance --vb1 --vb2 --after 21u``). The prediction for stage 2 includes its output pole, 2 pF over the output conductance (0.66 us to 0.72 us), because a step held at OUT2 is seen through it. "miss" marks a ratio outside 0.5 to 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance
     - Delivered at VB1 / VB2 (pA)
     - Stage 1 tau, measured / predicted (us)
     - Stage 2 tau, measured / predicted (us)
     - settle_us
     - Charge gain at the frame end (mV/e)
     - sat_margin_v
   * - tt
     - none
     - 0 / 0
     - 13.18 / 4.669, miss
     - 86.81 / 6.042, miss
     - 96.6
     - 0.03948
     - 0.07752
   * - tt
     - 10 pA
     - 10.54 / 80.78
     - 10.62 / 4.113, miss
     - 15.31 / 3.85, miss
     - 45.4
     - 0.003434
     - 0.08135
   * - tt
     - 30 pA
     - 30.52 / 105.8
     - 7.569 / 3.369, miss
     - 5.34 / 3.51
     - 32.38
     - 0.003837
     - 0.08061
   * - tt
     - 100 pA
     - 100.7 / 197.2
     - 3.743 / 2.058
     - 2.248 / 2.719
     - 16.16
     - 0.004086
     - 0.06621
   * - tt
     - 300 pA
     - 301.2 / 465.2
     - 1.542 / 0.9945
     - 1.465 / 1.789
     - 6.845
     - 0.00425
     - 0.04597
   * - tt
     - 1 nA
     - 1004 / 1405
     - 0.515 / 0.3739
     - 0.8703 / 1.045
     - 3.479
     - 0.004325
     - 0.01826
   * - tt
     - 3 nA
     - 3016 / 4070
     - 0.1854 / 0.1538
     - 0.5607 / 0.6463
     - 4
     - 0.00434
     - -0.0109
   * - tt
     - 10 nA
     - 1.007e+04 / 1.303e+04
     - 0.07258 / 0.06356
     - 0.4173 / 0.4026
     - 1.706
     - 0.004222
     - -0.04611
   * - ss_hot
     - none
     - 0 / 0
     - 13.68 / 4.554, miss
     - 8.122 / 2.268, miss
     - 39.1
     - 0.002704
     - 0.007803
   * - ss_hot
     - 10 pA
     - 37.95 / 791.5
     - 8.402 / 3.311, miss
     - 1.381 / 1.367
     - 12.22
     - 0.004181
     - 0.002046
   * - ss_hot
     - 30 pA
     - 54.73 / 814.4
     - 7.129 / 2.982, miss
     - 1.364 / 1.355
     - 11.02
     - 0.004238
     - 0.0008104
   * - ss_hot
     - 100 pA
     - 120.3 / 894.9
     - 4.46 / 2.152, miss
     - 1.343 / 1.314
     - 7.835
     - 0.004355
     - -0.00314
   * - ss_hot
     - 300 pA
     - 316.9 / 1128
     - 2.115 / 1.172
     - 1.234 / 1.215
     - 4.99
     - 0.004458
     - -0.01007
   * - ss_hot
     - 1 nA
     - 1016 / 1971
     - 0.7673 / 0.4831
     - 1.02 / 0.9952
     - 3.456
     - 0.004509
     - -0.02041
   * - ss_hot
     - 3 nA
     - 3020 / 4426
     - 0.2946 / 0.1998
     - 0.7953 / 0.729
     - 1.836
     - 0.004489
     - -0.04044
   * - ss_hot
     - 10 nA
     - 1.004e+04 / 1.281e+04
     - 0.127 / 0.08439
     - 0.7572 / 0.4861
     - 1.516
     - 0.004285
     - -0.07878
   * - ff_cold
     - none
     - 0 / 0
     - 6.133 / 2.269, miss
     - 78.21 / 4.837, miss
     - 91.59
     - 0.01231
     - 0.05993
   * - ff_cold
     - 10 pA
     - 11.29 / 24.99
     - 5.443 / 2.116, miss
     - 44.31 / 4.202, miss
     - 68.38
     - 0.002872
     - 0.06972
   * - ff_cold
     - 30 pA
     - 31.25 / 53.34
     - 4.199 / 1.884, miss
     - 18.49 / 3.625, miss
     - 48.74
     - 0.003159
     - 0.06976
   * - ff_cold
     - 100 pA
     - 101.4 / 153.6
     - 2.343 / 1.319
     - 1.834 / 2.51
     - 42.28
     - 0.003469
     - 0.06983
   * - ff_cold
     - 300 pA
     - 302.1 / 442.3
     - 1.036 / 0.7098
     - 1.074 / 1.54
     - 44.44
     - 0.003671
     - 0.06892
   * - ff_cold
     - 1 nA
     - 1007 / 1446
     - 0.3534 / 0.2893
     - 0.6308 / 0.8607
     - 45.48
     - 0.003788
     - 0.04098
   * - ff_cold
     - 3 nA
     - 3029 / 4256
     - 0.1312 / 0.1157
     - 0.399 / 0.5384
     - 45.83
     - 0.003823
     - 0.014
   * - ff_cold
     - 10 nA
     - 1.014e+04 / 1.374e+04
     - 0.05219 / 0.05213
     - 0.2868 / 0.3375
     - 45.7
     - 0.003794
     - -0.008368

Where the designed balance sets the diode current, the law holds. Stage 1 lies within a factor of 2 from 100 pA up at tt and ff, -40 °C and from 300 pA up at ss, 125 °C, and within 1.6 from 1 nA up. Stage 2 lies within a factor of 2 from 30 pA up at tt, 10 pA up at ss, 125 °C and 100 pA up at ff, -40 °C, with ratios from 0.70 to 1.56. Of the 48 comparisons 16 are misses, 10 at stage 1 and 6 at stage 2, all at 100 pA or less. They have four causes, each found in the extracted runs.

* Each loop must follow its input's ramp. MIN1's gate current charges IN (3.5 mV over the frame at tt), and VB1 must fall with it to keep MLD1 at the stage current. The terminal currents of the extracted tt run show MDIO1 carrying 31 pA to 35 pA from 25 us after PHI_C2 to the frame end, with 0.34 pA from MSW1 and 6.1 pA into MLD1's gate, and 55 pA to 59 pA at ff, -40 °C. This tracking current, not the discharge or the leakage, keeps MDIO1 forward without a balance. The sizer's balance step now adds it (doc/kaypixelsizer.rst, Balance step), which moved its tt prediction from 57 us to 4.7 us, against 13.2 us measured.
* The sizer's tracking current is still about twice the extracted one, because the tables overstate MIN1's gate current. A single MIN1 (6.15/0.13 um) at the sizer's bias passes 2.22 pA with the kit's schematic default pre_layout=1, the value the tables hold, and 1.54 pA with pre_layout=0 and the drain and source geometry of the extraction, which is what the extracted cell uses (1.51 pA in the tt run). The flag shortens the gate overlap of the model (lov), which carries most of the gate current at 0.13 um. The tables also scale the gate current of a 5 um device by width, which puts MLD1's (0.825/2.5 um) at 4.25 pA where the device passes 5.46 pA. Both misses are on signoff/pending.
* Stage 2 overshoots. Without a balance or with a small one, VB2 rises past its balance while OUT2 slews into the 2 pF load, so MDIO2 is reverse-biased at the injection (-51 mV at tt and -63 mV at ff, -40 °C) and the loop is open until MSW2's off current pulls VB2 back. The measured time constant (78 us to 87 us) is then that of the open stage. The sizer's discharge model has no overshoot.
* At ss, 125 °C without a balance stage 2 is 3.6 times slower than predicted, with MDIO2 forward. The sizer's current there is MSW2's off current of 481 pA, scaled by width from the tables' 5 um device to MSW2's 0.15/4 um, the same scaling that misplaces MLD1's gate current. It was not checked against a single device in this run.

These four causes were read on the tables before the drawn columns. With the gate and off currents of each device as drawn (runs/gate_currents.md), the same 48 measured time constants against the sizer give 10 misses, 4 at stage 1 and 6 at stage 2, all at 30 pA of balance or less (runs/balance_tau.tsv, written by ``tclsh benches/study.tcl --restate``).

The balance also moves the operating point. A larger current raises each diode's forward voltage (MDIO1 from 59 mV to 212 mV and MDIO2 from 211 mV to 380 mV at tt, from none to 10 nA), so OUT1 falls and OUT2 rises, and MLD2 loses its saturation margin: 0.078 V with none, 0.046 V at 300 pA and -0.046 V at 10 nA at tt, and at ss, 125 °C the row is missed from none up.

At ff, -40 °C settle_us stays between 42 us and 49 us from 30 pA up. With the loops fast, the settling is set by the IN ramp: MIN1's gate current (3.0 pA) lifts IN by 7.0 mV over the frame, and the two loops pass it to OUT2 at their DC gains (about 2.5 at stage 1, 0.85 through CC and 0.6 at stage 2), which moves OUT2 by about 8.5 mV. Settling within 5 mV at that corner needs about half of MIN1's gate current, which is the aim of the second attempt.

The trade-off curve
~~~~~~~~~~~~~~~~~~~

doc/selfbias_tradeoff.svg plots settle_us against the charge gain at the frame end over the balance, one curve per corner, with the settle row (at most 2 us) and the charge_gain row (at least 1 mV/e) as dashed lines and the region that meets both shaded. Every point lies far from that region. The balance shortens settle_us at tt from 96.6 us to 1.7 us and at ss, 125 °C from 39.1 us to 1.5 us, while the charge gain at the frame end stays between 0.0029 mV/e and 0.0045 mV/e for every balance from 10 pA up. Without one it is 0.039 mV/e at tt, 0.0027 mV/e at ss, 125 °C and 0.012 mV/e at ff, -40 °C. A step is gone within the loop's time constant in every case, so the balance trades the settling row against nothing that the charge row can use: one microsecond after injection the charge gain falls from 2.5 mV/e to 3.2 mV/e without a balance to 0.27 mV/e or less at 1 nA.

Attempt 1, a designed balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The balance is recorded at 1 nA, the least that brings the stage 1 loop well below a microsecond at every corner, and at 10 nA, the only value at which settle_us is met at two corners. Figures from the study run of 23 Dec (runs/selfbias_study.tsv), with the supply current from the 1.32 V runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1 nA / 10 nA
     - ss, 125 °C, 1 nA / 10 nA
     - ff, -40 °C, 1 nA / 10 nA
   * - settle_us
     - 3.48 / 1.71
     - 3.46 / 1.52
     - 45.5 / 45.7
   * - charge gain 1 us after injection (mV/e)
     - 0.18 / -0.0004
     - 0.27 / -0.011
     - -0.034 / 0.015
   * - charge gain at the frame end (mV/e)
     - 0.0043 / 0.0042
     - 0.0045 / 0.0043
     - 0.0038 / 0.0038
   * - hold_us
     - 0.24 / 79.0
     - 0.30 / 0.18
     - 0.10 / 0.32
   * - gain_db, loops in place
     - 2.2 / 1.7
     - 2.9 / 2.0
     - 1.3 / 1.1
   * - sat_margin_v
     - 0.018 / -0.046
     - -0.020 / -0.079
     - 0.041 / -0.008
   * - idd_ua at 1.32 V
     - 7.51 / 7.45
     - 8.55 / 8.48
     - 6.41 / 6.39
   * - input_noise_e
     - 14.0 / 19.8
     - 16.7 / 22.3
     - 11.6 / 16.6
   * - in_gross_fa
     - 1486 / 1486
     - 655 / 654
     - 3047 / 3046
   * - out1_drift_mv
     - 8.9 / 8.5
     - 9.0 / 7.0
     - 14.2 / 15.7
   * - in_drift_mv
     - 3.38 / 3.38
     - 1.32 / 1.32
     - 7.01 / 7.01

hold_us is the charge bench's time for the difference to fall to 1/e of its reading 1 us after injection. Where the step is gone before that reading, as at tt and 10 nA, it measures the residue and not the loop. The balance meets no binding row that the cell without it misses at every corner: settle is met at two corners only, and the saturation, gain and charge rows are lost or left further behind. So the cell in CI keeps its configuration without a balance. The remaining attempts are the leakage-lean gates and the delayed hold with them.

Simulator setting
~~~~~~~~~~~~~~~~~

Every deck runs with ``.option gmin=1e-15`` ([spice] options in signoff/pixel_amp.toml, and the options of the xschem testbenches and of the benches' own headers). With ngspice's default gmin of 1e-12 S, a 0 V meter in series with MIN1's gate read 1.22 pA into the gate in the two-cell prototype deck of the delayed hold at tt, while the PSP instance itself reported 0.076 pA of gate current (ige). With gmin at 1e-15 S the meter read 0.074 pA, in agreement with the device. A single device driven by sources shows no such difference, and the mechanism inside ngspice was not traced. On the paper's cell the setting left every tt and ss, 125 °C figure of the schematic selfbias and charge benches unchanged to five digits and moved ff, -40 °C (settle_us from 75.3 us to 62.5 us). On a cell whose nodes float it decides the result: the prototype of attempt 3 gives 0.081 / 0.32 / 0.048 mV/e at the frame end with the default and 2.31 / 0.39 / 2.29 mV/e with 1e-15 S (runs/selfbias_study.md).

Attempts 2 and 3 on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two remaining attempts were first run as prototypes on the schematic of the paper's cell as it stood before the hold was built (runs/paper_cell, with its sizes), by benches/prototype.tcl through ``signoff sim signoff/pixel_amp_study.toml prototype --schematic --samples 0 --at attempt=1,2,3,4``. The bench rewrites that cell for each prototype, places one bare cell and one that gets 100 electrons 20 us after PHI_C2 falls, and reads the saturation margin, settle_us and the charge gain 1 us after injection and at the frame end with the project's measures. It applies no mismatch and no kT/C draw. Prototypes 1 and 2 are attempt 2, leakage-lean gates with the diode loop of the paper: MIN1 0.5/0.13 um, and in prototype 2 also MLD1 0.6/0.5 um under an NMOS cascode (2/0.5 um, gate on VCASN). Prototypes 3 and 4 are attempt 3, the delayed hold with the lean MIN1 and in-cell timers (1.5/12 um sinks, 4.2 um CT plates): prototype 3 with a 0.15/0.13 um PMOS hold in stage 1 and both timers alike, prototype 4 with a 0.15/1 um NMOS hold behind two inverters in stage 1, a 0.15/1 um NMOS hold in stage 2, a stage 2 sink of a third of the width and MDIO2 0.3/1.0 um. Figures of the run of 23 Dec, at tt / ss, 125 °C / ff, -40 °C:

.. list-table::
   :header-rows: 1

   * - Prototype
     - sat_margin_v
     - settle_us
     - Charge gain 1 us after injection (mV/e)
     - Charge gain at the frame end (mV/e)
   * - 1, lean MIN1
     - -0.176 / -0.026 / -0.144
     - 94.8 / 43.2 / 84.3
     - 1.45 / 1.78 / 1.25
     - 0.245 / 0.0012 / 0.183
   * - 2, lean MIN1 and cascoded lean load
     - -0.163 / -0.200 / -0.010
     - 98.3 / 39.0 / 98.0
     - 1.54 / 0.92 / 4.89
     - 0.044 / 0.0013 / -0.050
   * - 3, PMOS hold in stage 1
     - 0.010 / -0.091 / 0.002
     - 85.9 / 90.9 / 95.8
     - 1.69 / 1.21 / 1.83
     - 2.31 / 0.393 / 2.29
   * - 4, NMOS holds, slower stage 2 timer
     - 0.009 / -0.018 / 0.001
     - 92.2 / 92.7 / 97.4
     - 2.10 / 1.76 / 2.28
     - 3.33 / 2.31 / 3.30

The lean gates alone keep the loop law: the charge is still removed within the frame (0.0012 mV/e to 0.25 mV/e at its end), and OUT2 moves by up to 0.7 V over the frame, so the saturation row fails at every corner in both prototypes. The delayed hold keeps the charge. In prototype 3 the PMOS hold, off with its gate at VDD, adds current into VB1 at ss, 125 °C (5.8 pA by a series meter in a separate deck with a 0.15/0.5 um PMOS hold, against 4.7 pA out through MLD1's gate), so OUT1 falls about 30 mV over the frame and OUT2 runs into MLD2's triode region. An NMOS hold draws from VB1 instead and prototype 4 meets the charge row at all three corners. Its holds opened 2.23 us to 2.72 us after PHI_C1_N and 6.0 us to 8.1 us after PHI_C2 falls (prototype bench, mhd1_open_us and mhd2_open_us, at half the supply). The same edges by hand, C_T (VDD / 2) / I with 27.1 fF and 6 nA for stage 1 and 2 nA for stage 2, are 2.71 us and 8.13 us at tt, against 2.66 us and 8.07 us from the bench. Prototypes 3 and 4 read again with a separate deck and its own analysis gave the same figures within 1.5 % (charge gain) and 0.1 mV (margin).

The shipped configuration
~~~~~~~~~~~~~~~~~~~~~~~~~

Prototype 4 missed the saturation row at every corner, MIN1 at tt and ff, -40 °C and MCAS2 at ss, 125 °C. The cell was then sized whole by the sizer with the hold (doc/kaypixelsizer.rst): MIN1 at 9 S/A, stage 1 planned at 30 dB and stage 2 at what 52 dB in all needs, MLD1 by the frozen drift (0.67/2.0 um), both holds at 0.15/0.13 um (the stage 1 hold now with MHP1 beside MHD1, see Delayed hold) and both timers alike (0.2/12 um sinks, design review 42 and 43), MDIO1 0.15/3 um and MDIO2 0.15/1.0 um. Its extracted figures are under Extracted results. The sizer balances the frozen drift with the gate currents of the extracted device form (pre_layout=0). On the schematic the kit's default pre_layout=1 gives MIN1 1.35 times that gate current, OUT1 then drifts 12 mV at tt and 24 mV at ff, -40 °C, OUT2 runs past MLD2's saturation edge at all three corners (sat_margin_v -0.019 / -0.012 / -0.039 V), the gain reads 46.8 / 52.5 / 41.2 dB and the charge gain at ff, -40 °C falls to 0.69 mV/e (``signoff sim signoff/pixel_amp.toml BENCH --schematic``, runs/selfbias_study.md). An earlier sizing of the same configuration, with MLD1 chosen on pre_layout=1 (0.835/2.5 um), met the charge row on the schematic (1.85 / 1.67 / 1.90 mV/e) and drifted 19 mV to 31 mV at OUT1 on the extracted cell. The cell thus meets the charge row only while the two gate currents stay within about a third of the model. The sizes have since moved for the hot corners (Sizes, runs/hot_drift.md), and the figures of this paragraph are those of the sizing before. On the extracted cell a held step decays with 3.8 / 1.7 / 2.9 ms at OUT1 (100 e on IN) and 1.4 ms / no decay / 0.50 ms at OUT2 (400 e off IN2) at tt / ss, 125 °C / ff, -40 °C, against 13 us and 87 us at tt on the paper's cell (hold bench, ``signoff sim signoff/pixel_amp.toml hold --samples 0``, 23 Dec).

The saturation row
~~~~~~~~~~~~~~~~~~

The lean MIN1 runs in strong inversion (vdsat 0.20 V at tt against 0.13 V at 20 S/A), so the stage 1 stack keeps about 120 mV of spare room at 1.08 V and 125 °C to share between MIN1 and MCAS1, and the mismatch sigma of the least margin is 12 mV to 21 mV at each corner. Three sizings of the hold cell were run with 40 samples at each corner on the schematic (runs/selfbias_study.md): (a) MDIO1 0.15/1 um with the split at 1.08 V, 63 of 120 samples under 50 mV; (b) MDIO1 0.15/3 um, which rests OUT1 lower, with the split also held at the locked corners' supplies, 53; (c) as (b) with MDIO1 0.15/8 um and MCAS1 at 22 S/A, 74, because the drift rule then picks a shorter MLD1 and stage 2 loses its room. The sizing shipped then was (b) with MLD1 chosen on the extracted gate currents and MDIO2 at 0.15/1.0 um, and on its extracted cell 87 of 120 samples were under the row (CI run ci35). The cell sized for the hot drift balance has 80 under it (CI run ci56, Extracted results). Holding 50 mV in every sample needs about 4 sigma over the nominal, about 110 mV for MIN1 at ff, -40 °C, which a lean MIN1 cannot give: at 20 S/A it would carry about five times the gate current into IN, and the frozen drift would then exceed the OUT2 range. The row stays open, with the diode_drain_open fault that needs it.

Rows out of reach
~~~~~~~~~~~~~~~~~

settle is out of reach together with charge_gain. Settling within 5 mV by 2 us needs the bias loops closed and fast (attempt 1: 1.71 us at tt at a 10 nA balance), and any loop that fast removes a held charge within its time constant (0.004 mV/e at the frame end). Once the loops are opened to hold the charge (attempt 3), OUT2 follows the frozen drift for the whole frame, and holding it within 5 mV over 98 us allows about 3 fA into IN and 45 fA at VB1 against 0.14 pA to 0.54 pA and 3 pA to 8 pA in the kit's lv gates. The leakage-lean gates (attempt 2) narrow the current into IN by a factor of about 5 by the tables, not the 50 to 200 needed. The trade-off curve of part 1 and the three attempts show no configuration that meets both, and the shipped configuration, which meets charge_gain, reads 75.0 / 91.4 / 94.4 us (CI run ci35).

