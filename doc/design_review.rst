Design review
=============

The plan was reviewed before any design work. Findings 1 to 12 come from that review, findings 13 to 17 from a second review of the plan, findings 18, 19, 25 and 26 from the project's own runs, findings 20 to 24 from one reviewer who was given only the specification, the plan and the project's changes to it (the ac bench hold, the fixed gap, MRST's body, the IN budget, the bias lines and the hand sizes), and findings 27 to 31 from the review of the plan's revised section on self-bias settling and hold. That reviewer's numbers come from its own cell deck with the first hand sizes, not from the project's netlist. Findings 32 to 35 come from measuring the landed benches on a fresh clone and on scratch copies of the cell. Findings 36 to 40 come from one fresh reviewer of the revised kT/C draw, gain spread and column_mux, who was given the specification, the plan, the plan's design review and the landed design notes, and who worked by reading and by short ngspice runs of single devices, a transmission-gate pair and stage 2 alone. Findings 27 to 40 are recorded in the plan's design review, "Design review of the architecture", in its sections "Review of the revised self-bias section", "Findings from measuring the landed benches" and "Review of the revised kT/C draw, gain spread and column_mux". Findings 41 to 45 come from one fresh reviewer of the delayed hold with in-cell timers (selfbias study, attempt 3), who was given only the specification, the plan and a description of the change with its first schematic figures, and who worked by reading and by short ngspice runs of each stage alone with its own sizes for the devices the change did not list. Findings 46 to 49 come from one fresh reviewer of the transmission-gate stage 1 hold (MHP1 beside MHD1), who was given only the specification, the plan, a description of the change and the cell's schematic and extracted netlists, and who worked by 24 short ngspice runs of the whole cell and of the hold devices, with a copy of the schematic without MHP1 as the cell before the change. Finding 50 comes from the project's own runs at the hot corners. Severity is critical where a binding row cannot be met as planned, major where a row or a check can pass on a broken cell, and minor otherwise. "Not yet" means that no test or run covers the finding today, and every such finding has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - At tt, OUT1 rises about 120 mV from the PHI_C2 falling edge to 100 us. IN2 follows at 0.85 and stage 2 drives OUT2 into the triode region of MIN2 and MCAS2 within a few microseconds.
     - critical
     - Stage 1 must be held before the clamp opens. OUT1 movement after PHI_C2 is printed as out1_drift_mv and the saturation margin is read over the whole frame. Not met yet: the tt schematic run in doc/pixel_amp.rst shows the same collapse of OUT2.
     - selfbias bench, out1_drift_mv and sat_margin_v at three corners
   * - 2
     - MIN1 gate tunnelling (1.56 pA at tt, 11 pA at ff 125 °C) and MRST's junction with its well at VDD (5.4 pA at ss 125 °C) move IN by millivolts over the frame.
     - critical
     - MRST is drawn in its own n-well tied to VRST. The IN budget is corrected by finding 15. Cancellation of the MIN1 gate current is not built.
     - selfbias bench; not yet for the charge bench
   * - 3
     - The shut-off diode keeps a zero-bias conductance and VB1 leaks, so at ff -40 °C no equilibrium may exist and OUT1 runs to a rail.
     - critical
     - The sizer is to report the balance and hold time at every VB node. The sizer is not built.
     - selfbias bench at three corners; not yet for the sizer
   * - 4
     - With the capacitors open, .op finds a leakage balance that the transient never reaches, so the ac gain is read at a wrong bias.
     - major
     - The ac bench runs the self-bias transient, holds IN, VB1, VB2 and IN2 at their frame-end values and prints op_agreement_mv. The gain is not printed when the agreement is 10 mV or more. See finding 18 for how the hold is made.
     - ac bench, op_agreement_mv
   * - 5
     - A running trnoise source ramps between draws and does not repeat across runs, so it cannot stand for a frozen kT/C sample.
     - major
     - A held draw per sample, applied after the diode discharge (finding 16). Not built.
     - not yet
   * - 6
     - Tables at VSB = 0 put cascodes, diodes and switches 35 mV to 75 mV off in VGS.
     - major
     - The tables carry a VSB axis. Not built.
     - not yet
   * - 7
     - An NMOS bias switch lifts VB1 only to 0.54 V at ss -40 °C and 1.08 V.
     - major
     - MSW1 is a PMOS driven by PHI_C1_N, and the stage 1 hold in series with it is a transmission gate (MHD1 with MHP1), because an NMOS hold alone left VB1 at 0.54 V there.
     - rows gain_ss_cold and charge_gain_ss_cold, ss at 1.08 V from -40 °C to 0 °C
   * - 8
     - A prediction check that writes its own misses to the pending list passes the swapped_columns fault.
     - major
     - The prediction check is to read signoff/pending and never write it. Not built.
     - not yet
   * - 9
     - IN to OUT2 coupling is in phase with IN at a gain near 1000 and closes a latching loop at about 0.05 fF.
     - major
     - OUT2 leaves the cell on the side away from IN, and the charge bench prints the extracted IN to OUT2, OUT1 and N2 couplings, which are 0 aF at all three corners. The output_near_input fault is not built.
     - charge bench, c_in_out2_af, c_in_out1_af and c_in_n2_af
   * - 10
     - The CI time counted only half of the selfbias transients.
     - major
     - One extracted selfbias run is timed and the CI table is restated in runs/ci-time.md.
     - runs/ci-time.md
   * - 11
     - At 3 uA in stage 1 with a 2 pF column load, eq. 5 gives about 4.1 e, above the 3 e stretch row.
     - minor
     - Stage 1 runs at 6 uA and OUT2 drives 2 pF in every bench.
     - not yet (no noise bench)
   * - 12
     - A 0.15/1 um MDIO2 charges VB2 past the balance before OUT2 can slew into 2 pF, and OUT2 falls into triode.
     - major
     - MDIO2 is 0.15/10 um. The sizer check of the VB2 charging rate is not built.
     - selfbias bench, sat_mcas2_v and sat_min2_v
   * - 13
     - With a leakage balance fast enough to settle in 2 us, a 100 e step is gone long before the frame ends, yet a read 1 us after injection still passes the charge row.
     - major
     - The charge bench reads each step 1 us after injection and at the frame end and reports the smallest gain. On the extracted cell a held step is gone within 9 us to 26 us, so the charge row fails at every corner and stays listed.
     - charge bench, gain_mv_per_e and hold_us
   * - 14
     - With every in-phase coupling at its budget, the IN load shrinks to about 15 fF, 100 e clip OUT2, and a clipped step still reads above 1 mV/e.
     - major
     - The charge bench injects 50 e and 100 e and takes the second 50 e on their own. At tt the second 50 e give 1.10 mV/e against 1.05 mV/e for the first, so 100 e do not clip at the 1 us reading. The sizer's budget of the in-phase terms is not built.
     - charge bench; not yet for the sizer
   * - 15
     - The 0.6 pA budget for leakage into IN lets 375 electrons in over 100 us. Holding OUT2 to 5 mV allows about 3 fA.
     - critical
     - The budget is corrected to 3 fA net into IN. IN floats after reset in every bench, and the selfbias bench prints its movement, 1.9 mV to 7.7 mV over the frame on the extracted cell, or 540 to 2200 electrons. An attempt that cancels the MIN1 gate current is not run.
     - selfbias bench, in_drift_mv; not yet for the cancellation
   * - 16
     - A kT/C draw applied at the falling edge of a bias clock is erased by the diode discharge that follows, so the benches run without frozen noise.
     - major
     - Each draw is to be applied after its discharge: VB1's just before PHI_C2 rises, VB2's at the end of its settling window. Not built.
     - not yet
   * - 17
     - An unlimited gap between the bias clocks lets settle_us read under 2 us on a cell that is usable only milliseconds after PHI_C1_N.
     - major
     - One gap of 4 us is used by every bench and corner. The bench fails when a longer gap is set, and prints the settling time from the PHI_C1_N release as settle_from_c1_us.
     - selfbias bench; unit test of the gap check
   * - 18
     - A hold of 1 TOhm moves a node by 1 V for every picoampere that leaks into it, and the VB and IN nodes leak picoamperes, so .op through 1 TOhm finds levels far from the frame end.
     - major
     - The holds are resistors switched from 1e30 Ohm to 1 Ohm after the transient. See finding 23 for the form used in .ac.
     - ac bench, op_agreement_mv
   * - 19
     - The device table of the plan gives MRST's body as VDD, while the text ties its n-well to VRST.
     - minor
     - MRST's body is VRST in the schematic and in the layout.
     - lvs
   * - 20
     - With the hand sizes and the plan's VCASP replica, MIN1 keeps only 14 mV to 20 mV of VDS - VDSAT at the three corners, and MCAS1 0.3 mV at ss 125 °C, where OUT1 self-biases at 0.62 V and leaves 0.46 V for a stack that needs 0.54 V.
     - critical
     - MLD1 was widened to 1.2/3 um, which lowers VB1 and so OUT1, and MCAS1 to 6/0.5 um for a lower vdsat, with the VCASP diode resized to match (runs/pixel_amp_sizing.md). On the extracted cell the nominal margins of MIN1 and MCAS1 are now 26 mV to 86 mV, and MCAS1 is still the worst device in 22 of the 40 ss 125 °C samples, so the sizer must size MIN1 and MCAS1 for their gm/ID targets.
     - selfbias bench, sat_min1_v and sat_mcas1_v
   * - 21
     - With a fixed 4 us gap, OUT1 still rises 22 mV after PHI_C2 at tt. With a stage 2 gain near 200, OUT2 falls from 1.10 V to 0.18 V and MCAS2 leaves saturation. A 34 us gap holds OUT1 to 1 mV but makes the cell usable only 40 us after the first clock.
     - critical
     - The gap stays at 4 us. Stage 2 was cut to about 20 dB (MIN2 0.3/1 um, MLD2 0.3/0.13 um) and its cascode widened to 2/0.5 um, so 30 mV to 100 mV of OUT1 drift leaves OUT2 in saturation at tt and ff -40 °C. At ss 125 °C MCAS2 still leaves saturation in 15 of 40 samples, and the settling row stays open until a stage 1 remedy bounds the drift.
     - selfbias bench, out1_drift_mv, sat_margin_v and settle_us
   * - 22
     - No lv input device meets a 3 fA IN budget. MIN1's gate alone leaks 1.3 pA to 10 pA over the corners, and its shot noise over 100 us is about 42 e rms, so the 3 e noise row is out of reach with this input.
     - major
     - The IN leakage is to be budgeted by its effect, the OUT2 drift over the frame and the shot noise in the noise row, with the gate current carried as a known term. Not built.
     - not yet
   * - 23
     - A 1e9 H hold is an open circuit where the gain is read, so VB1 and VB2 are not frozen and the reading is 0.8 dB to 2.1 dB under the frozen-bias gain. Its LC resonances (IN2 near 20 Hz) lie inside a peak search from 1 Hz.
     - major
     - For .op and .ac, IN, VB1 and VB2 are held through 1 Ohm and IN2 through 1e13 H, which resonates below 1 Hz. gain_db is read at 3 kHz, inside the flat band, and the bench prints the lower and upper 3 dB frequencies.
     - ac bench, gain_db, f_low_hz and f3db_khz
   * - 24
     - op_agreement_mv compared the held nodes with themselves, so it only ever tested OUT1 and OUT2.
     - minor
     - op_agreement_mv is taken over OUT1 and OUT2 alone.
     - ac bench
   * - 25
     - After the transient, .op, .ac and a second transient took the clock sources at their levels at time 0, with PHI_RST_N low. The second transient ran the whole clock sequence again, and a step read from it came out 1.2 dB under the .ac gain at tt. A step run taken after a run without the step also started from a different operating point, because IN2's few picoamperes through a 1 Ohm hold were lost in ngspice's voltage tolerance.
     - major
     - The ac bench sets each clock source to its frame-end level after the transient. It also reads the gain from a 10 uV step in the time domain, less the drift of OUT2 over the same span before the step, and prints it as step_gain. IN2 is held through 1 MOhm, not 1 Ohm, so that its DC current is resolved. On the extracted cell it lies within 0.7 dB of gain_db at the three corners.
     - ac bench, step_gain
   * - 26
     - A 50 mV rise of VDD during the frame moves OUT2 by 0.56 V to 0.75 V at the three corners. C_in holds IN to ground while MIN1's source follows VDD, so supply noise enters as input signal at the full stage 1 gain.
     - major
     - None in the cell, as the plan has no supply row. The figure is printed by the supply bench, and the array's supply must stay quiet to well under a millivolt during a frame.
     - supply bench, out2_step_mv
   * - 27
     - Cancelling the gate current into IN leaves its shot noise. MIN1 (3/0.5 um) passes 2.67 pA into IN at tt, about 32 e rms over a 100 us two-sample difference, and a cancellation matched at tt leaves +0.86 pA at ss 125 °C and -12.4 pA at ff -40 °C.
     - critical
     - IN gets a gross budget of about 14 fA, and the lever is the least gross gate current. The noise bench leaves IN floating above a fraction of a hertz, prints in_gross_fa and in_shot_e, and its figure was compared with eq. 5 plus q I tau. The sized cell's MIN1 (6.18/0.13 um) passes 0.66 pA to 3.26 pA into IN, 20 e to 45 e of shot noise, and input_noise_e is 16 e to 20 e. The leakage-lean gates of the selfbias study are not tried yet.
     - noise bench, input_noise_e, in_gross_fa, in_shot_e; runs/noise_check.md
   * - 28
     - A designed balance taken from an off-state leak varies 17 to 57 times over the corners. Sized for ff -40 °C it puts 12 nA to 40 nA on VB1 at ss 125 °C and MLD1's margin to 0.023 V or -0.025 V. A pull-up at VB2 leaves no equilibrium.
     - critical
     - The balance is a current taken from the bias lines, a pull-up at VB1 and a pull-down at VB2, checked with the saturation row at ss 125 °C. Not built.
     - not yet (selfbias study, attempt 1)
   * - 29
     - The settle and hold law holds only while the diode conducts forward. At ff -40 °C MLD1's gate current reverse-biases MDIO1 and the loop is open. At ss 125 °C the diode rests near VDS = 0, where its channel conductance sets tau.
     - major
     - The sizer's balance step reports each diode's regime (forward, near zero, reverse) and tau at each locked corner. The law measured on the cell against the sizer, and the delayed hold, are not built.
     - sizer report in design/pixel_amp.sizes; the measured law is not yet covered (selfbias study)
   * - 30
     - The leakage budget was taken at 1 mV/e. At the design's 2.9 mV/e, 8 fA over 98 us is 14 mV at OUT2, and VB1 had no budget although MLD1 leaks 4 pA to 23 pA.
     - major
     - Budgets at 4 mV/e of about 2 fA net and 14 fA gross into IN and 45 fA net into VB1, which the sizer compares with the tables' gate currents at each corner. The noise bench prints the net and gross current into IN at the frame-end bias. Attempt 3 of the selfbias study is not built.
     - sizer report; noise bench, in_net_fa and in_gross_fa
   * - 31
     - The ac bench held VB1 and VB2 through 1 Ohm for .ac, so the gain row passed with the diode loops cut. With the loops in place each stage is tens of dB down at 3 kHz.
     - major
     - VB1 and VB2 are held for the operating point only, so gain_db is read with the loops in place, and gain_held_db is printed beside it. On the extracted cell gain_db is 22 dB to 37 dB against 59 dB to 61 dB held, so the gain row is on signoff/pending for the selfbias study. A 3 kHz sine transient agreed with gain_db within 0.02 dB at tt. The shipping rule of the plan is the selfbias study's to apply.
     - ac bench, gain_db and gain_held_db; runs/ac_sine.md; spread bench
   * - 32
     - The VB1 run of the kT/C .noise holds VB2 and IN2 through 1 Ohm, and the VB2 run lifted neither hold. At tt the 4.07 uV read on VB2 was the thermal noise of that 1 Ohm alone, not the noise of the node.
     - major
     - frame::close_hold sets both holds of a node, the one of the mode closed and the other open, so each .noise of the kT/C step sets every hold of every node.
     - ktc-deck-no-carry-over in tests/frame.test, on the written kT/C deck
   * - 33
     - The VB1 draw was sized from the node's total .noise, 267 uV at tt, nearly all of it MIN1 noise that the loop tracks. The draw moved OUT1 by about 9 mV rms, and three tt samples fell under the saturation margin (least 0.008 V).
     - major
     - Each draw is the quadrature sum of the per-device .noise parts of the node's shut-off diode and bias switch (MDIO1 and MSW1 on VB1, MDIO2 and MSW2 on VB2), found in the netlist by their nets and read from ngspice's per-device summary. Each bench prints the totals as vb1_noise_uv and vb2_noise_uv and the frozen parts as ktc_vb1_rms_uv and ktc_vb2_rms_uv. At tt on the schematic the frozen part is 13.5 uV on VB1 (MDIO1 13.5 uV, MSW1 1.0 uV, total 267.6 uV) and 36.4 uV on VB2 (MDIO2 22.0 uV, MSW2 29.0 uV, total 478.6 uV). On the extracted cell every tt sample of the saturation row held at least 0.060 V in CI run ci24.
     - bench figures vb1_noise_uv, vb2_noise_uv, ktc_vb1_rms_uv and ktc_vb2_rms_uv; spread bench, ktc_vb1_draw and ktc_vb2_draw against the frozen part; ktc-parts-* in tests/frame.test; runs/ktc_check.md
   * - 34
     - With the draw of finding 33 and VB1 and VB2 held, 40 tt samples still spread 31 % in gain (60.2 dB to 62.8 dB). Stage 1 spreads 6.9 % and stage 2 33 %, with MLD2 only 0.18 um long.
     - major
     - A mismatch step in the sizer is to predict each stage's gain spread from the kit's mismatch data at the operating point, so that the sizes meet the row with margin. Not built, and left to a later issue.
     - not yet
   * - 35
     - At 40 random off-grid points, the lookup gives gm/ID, ID/W and vdsat within 5.4 % of fresh .op runs, but gm/gds is more than 10 % off at 8 of them. The worst points are +63 % near the saturation edge and -16 % in plain saturation (NMOS at ss 27 °C, L 6.74 um, VGS 0.57 V, VDS 0.379 V).
     - minor
     - gm/gds is formed from gm/ID, ID/W and gds/W with gds/W in log, and the tables hold 18 drain voltages, dense from 0.1 V to 0.5 V. Over 240 random points of each of three seeds every saturated point is within 10 % (worst -6.6 %), and the two points of the finding give -1.2 % and -3.6 % in CI run ci27 (runs/tables.md).
     - tests/score.test (subset-gm-gds-saturated), ``kaypixelsizer score``
   * - 36
     - A select puts BUS's old level on OUT2, and MDIO2 rectifies an upward step into VB2. With BUS 200 mV above OUT2's rest at tt, OUT2 is 144 mV low 5 us after the select and still 15 mV low at 60 us. A 100 mV step moves 200 fC, 100 times the 2 fC injection target.
     - major
     - BUS is to be precharged to VSS in a break-before-make gap before every select, so a select only steps OUT2 down, and the read time after a select is to be stated. Not built, because column_mux is not built.
     - not yet
   * - 37
     - The planned spread step would predict the gain with VB1 and VB2 held, while the row reads it with the loops in place. The loop corners (near 18 kHz in stage 1 and 8 kHz in stage 2) lie above 3 kHz, so each stage's gain there follows its diode current, and MSW2's off current alone moves stage 2 gain by about 16 % per sigma.
     - major
     - The step is to predict the row's own figure for the configuration that ships, from the spread of the diode current and the loop corner, and to print the held spread beside it. Not built.
     - not yet
   * - 38
     - A 5 kOhm on-resistance target needs 3.4 um per device at the locked corners and 36 um at the ss -40 °C crossing, which injects 12 fC to 25 fC at 0.2 V. The pixel does not need it, because its own 1/go2 of about 355 kOhm sets the settling of the 2 pF line.
     - major
     - The target becomes a tenth of 1/go2, about 35 kOhm, at every corner and crossing over the OUT2 range (about 0.45 V to 1.06 V, widened by 50 mV). Not built, because column_mux is not built.
     - not yet
   * - 39
     - Once VB1 is frozen, its gate current (4.25 pA at tt, 3.3 pA at ss 125 °C, 6.32 pA at ff -40 °C) is a random walk with no gross budget. Over 100 us it gives 1.9 e to 2.8 e at the input, nearly the whole 3 e row at ff -40 °C.
     - minor (stretch row)
     - VB1 and VB2 are to get gross budgets beside their net ones, with the 3 e row shared, about 1 e for VB1 and about 12 fA gross at IN. Not built.
     - not yet
   * - 40
     - The hand value of the frozen draw, sqrt(n kT / (2 C_str (1 + A))), came to about 9 uV because A was taken near 100, the gain from IN to OUT1. The loop closes through the load, so A is the gain from VB1 to OUT1, about 32, which gives about 15 uV.
     - minor
     - The hand check of the frozen draw takes A as the gain from VB1 to OUT1 with the loop in place, 31.3 at tt on the schematic, and gives 14.6 uV against 13.5 uV from the bench. With VB1 held directly the same point reads 155, which would halve the hand value, so the gain is read with a current into VB1.
     - benches/ktc_check.tcl, tests/ktc_check.test; runs/ktc_check.md
   * - 41
     - The first form of the change misses the saturation row at nominal (9.4 mV at tt, -18.4 mV at ss, 1.08 V, 125 °C, 1.0 mV at ff, 1.32 V, -40 °C). A 0.5/0.13 um MIN1 at 6 uA is in strong inversion with vdsat 0.18 V to 0.24 V against 0.11 V to 0.16 V at 6.15 um.
     - critical
     - The sizer now sizes the hold cell whole: MIN1 at 9 S/A (0.51/0.13 um), the stage 1 split over the nine corners at 1.08 V and the locked corners at their own supplies, MDIO1 0.15/3 um so that OUT1 rests lower, and MDIO2 widened for MLD2's room only while the overshoot check holds, which leaves it at 0.15/1.0 um. On the extracted cell (CI run ci35) the nominal margins are 54 / -10 / 39 mV and 87 of the 120 mismatch samples stay under 50 mV, so the row stays open. The sizes have since moved with finding 50.
     - selfbias bench, sat_margin_v, 40 samples at each corner
   * - 42
     - At 6 nA the 1.5/12 um timer diode sits at 27 mV to 68 mV at 125 °C, under 4 kT/q, so its mirror passes 1.45 to 2.4 times the reference and the timer runs fast (39 of 40 samples under 2 us at tt, 125 °C). The delay also grows 17 % from 1.08 V to 1.32 V.
     - major
     - The sinks are 0.2/12 um, whose diode sits at 0.16 V to 0.18 V at the three locked corners and 0.10 V at tt, 125 °C with the 5.8 nA reference (single-device .op), and the first inverter is sized for half the supply. The sizer checks the delay at every locked corner's supply against its window of 2 us to 3.5 us (2.52 us to 3.08 us). The supply dependence stays, and the window over mismatch and at the hot crossings is not run.
     - sizer hold lines; tests/hold.test; not yet for mismatch
   * - 43
     - A 0.15/1 um hold injects 4 to 6 times the charge of a 0.15/0.13 um one. MHD1 steps OUT1 by 31 mV to 101 mV, and MHD2 steps OUT2 by 18 mV to 37 mV after the clamp, where nothing removes it.
     - major
     - Both holds are 0.15/0.13 um. The stage 1 hold opens before PHI_C2, whose clamp removes the OUT1 step. The OUT2 step of MHD2 stays in the frozen bias and counts in every bench's saturation reading. The plan's 4 us gap leaves 0.9 us to the latest stage 1 edge at the locked corners.
     - selfbias bench, sat_margin_v from 2 us after PHI_C2
   * - 44
     - Widening MDIO2 from 0.15/1.5 to 0.3/1.0 um breaks the overshoot rule, and in the reviewer's stage 2 OUT2 collapses to 0.16 V to 0.34 V.
     - major
     - MDIO2 is widened only while the sizer's overshoot check holds. With OUT2's level read once at the high supply (a first version of the widening shifted it twice and let 0.3/1.5 um through), no width above the smallest passes, and MDIO2 stays 0.15/1.0 um (71 % at ss, -40 °C and 1.32 V against the 80 % limit).
     - sizer MDIO2 line; selfbias bench, sat_mcas2_v
   * - 45
     - The first inverter of each timer sees a slow ramp and draws 16 uA to 17 uA of crowbar current at ff, 1.32 V, so the cell peaks near 26 uA for a fraction of a microsecond, and every cell of a tile at once.
     - minor
     - The first inverters are 0.405/0.5 um PMOS over 0.15/2 um NMOS, about a quarter of the earlier NMOS strength. The supply row is read as the mean over the last 10 us of the frame and does not see the peak, which is not measured.
     - not yet
   * - 46
     - Once the hold opens, VX1 settles 60 mV to 70 mV below VB1 at 125 °C, and MHP1's drain junction on VB1 leaks into its n-well on VX1: 1.57 pA at 60 mV of forward bias at ss, 125 °C, 1.08 V (DC sweep). On the schematic OUT2 drifts -254 mV over the frame there against -42 mV without MHP1, and 100 electrons injected at 100 us take OUT2 to 0.32 V by the frame end.
     - major
     - None yet. A well on VDD leaks 5.7 pA into VB1 instead, and a longer MHP1 gives the same junction. An NMOS hold with a gate drive above VDD, or an MLD1 whose VGS stays under about 0.5 V at ss, -40 °C and 1.08 V, would remove MHP1.
     - not yet; the charge bench injects early in the frame and reads the 100 e cell at the frame end
   * - 47
     - The extracted netlist carries no junction between MHP1's n-well on VX1 and the substrate. With the kit's deep n-well diode as a stand-in, VX1 falls a further 33 mV by the frame end at ss, 125 °C and OUT2 drifts -435 mV against -300 mV without it.
     - major
     - None yet. The kit has no n-well diode model, and the stand-in is indicative only.
     - not yet
   * - 48
     - The sizer's drift and balance steps leave out the hold's junction and gate currents, 1.2 pA to 2 pA out of VB1 through MHP1 over the frame at ss, 125 °C.
     - minor
     - The sizer's drift line says so. Not built.
     - not yet
   * - 49
     - H1 turns MHP1 off 0.13 us before H1N crosses half the supply at ss, -40 °C and 1.08 V, where MHP1 carries the loop, so the hold freezes earlier than the opening the benches measure on H1N.
     - minor
     - None yet.
     - not yet
   * - 50
     - From -40 to 125 °C the gate leakage out of VB1 grew 3.6 times, that into IN 1.5 times. At ff, 125 °C OUT1 climbed 65 mV and both gain rows failed.
     - critical
     - MLD1 at 8.1 S/A, MSW2 0.13 um, MDIO2 0.3 um.
     - gain_hot, charge_gain_hot, gain_ff_105, charge_gain_ff_105
   * - 51
     - At ss, -40 °C the ac bench's operating points after the frame failed: step_gain read 0, and some runs with 32 cells gave no gain.
     - minor
     - Points after the frame and the step run at reltol 1e-3 with 1000 iterations, checked against the frame end; further cells copied.
     - gain_vtim_shared, 3 to 32 cells
   * - 52
     - Fast transistors, typical or wcs MIM plates, 27 °C: OUT2 reaches MLD2's edge (44.2 dB). Slow, bcs plates, 125 °C: 0.977 mV/e.
     - critical
     - MSW1 0.15/0.25 um mends the slow end. The fast end is out of reach of the sizing.
     - gain_mim, charge_gain_mim, charge_gain_ss_bcs
   * - 53
     - Fast transistors, -40 °C, 1.32 V, cells sharing the bias lines: VTIM settles slowly, the stage 1 timers speed up, and the gain row fails from 3 cells with wcs plates.
     - minor
     - None. Out of reach of the cell.
     - gain_ff_shared
