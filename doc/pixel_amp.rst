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

The replicas run with VDS equal to VGS while MIN1 and MIN2 sit at about 0.23 V and 0.38 V, so the stages carry less than the reference: 4.8 uA and 3.9 uA by the tables at tt, 27 °C.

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
     - 78.3
     - 0.767
     - 0.139
     - the shortest length keeping the cascode side under 10 % of the output conductance
   * - MLD1
     - 0.825/2.5
     - 4.84
     - 6.6
     - 32.0
     - 0.929
     - 0.263
     - the shortest length giving the planned 40 dB stage 1 gain
   * - MIN2
     - 0.41/0.5
     - 3.88
     - 10.2
     - 39.5
     - 1.94
     - 0.185
     - the length with the least gate current into IN2, from 0.5 um up
   * - MCAS2
     - 1.815/0.5
     - 3.88
     - 17.1
     - 66.3
     - 2.93
     - 0.130
     - as MCAS1, from 0.5 um up
   * - MLD2
     - 1.655/0.18
     - 3.88
     - 14.2
     - 55.0
     - 2.73
     - 0.155
     - the shortest length adding the 21 dB that 60 dB in all needs

MLD1 runs at 6 S/A, below the plan's 8 to 12 S/A. g_ml/g_mi is then 0.32, and the load reaches the 40 dB stage 1 gain at L = 2.5 um with 2 um² of gate. At 8 S/A the tables need L = 5 um and 15 um² of gate, with nearly three times the gate current out of VB1. MIN1 at 20 S/A takes the shortest length, because at a fixed gm/ID a longer gate needs a wider one and the gate current into IN grows with the area (2.3 pA at 0.13 um against 6.6 pA at 0.5 um at 6 uA).

The gm/ID of stage 2 (MIN2 10 S/A, MCAS2 17 S/A, MLD2 14 S/A) and the 0.5 um floor on the lengths of MIN2 and MCAS2 were chosen from the sizer's predicted margins and from extracted runs of the candidates (runs/pixel_amp_sizing.md). At 0.13 um the same gm/ID left 56 to 70 of the 120 mismatch samples under the saturation row, against 40 at 0.5 um. With the diode's discharge 2 us after PHI_C2 counted, the sizer still predicts MLD2 under the row at the hot corners at 1.08 V (5 mV at tt, 125 °C and -24 mV at ff, 125 °C), so the row stays open on signoff/pending.

The switches keep the smallest width, because each charges its node within a fifth of its window at ss, -40 °C and 1.08 V. MSW2 is 0.15/4 um, long so that its off current, which MDIO2 must carry, stays small at the hot corners (482 pA at ss, 125 °C by the tables). MDIO1 is 0.15/1 um, from the spec, since no row binds it in the sizer. MDIO2 is 0.15/1.5 um, the shortest length at which VB2 overshoots by no more than 80 % of the stage 2 current while OUT2 slews into 2 pF (78 % at ss, -40 °C and 1.32 V). On that measure the earlier sizes' 0.15/2 um diode, which dropped OUT2 to 0.50 V in its schematic run, scores 1.25 at tt, and its 0.15/4 um diode, which held, scores 0.63. The 80 % limit lies between the two, and it is checked at every corner.

Each CSTR is 11 um by 21.06 um of cap_cmim, 350.1 fF. CC is 4.2 um by 4.2 um, 27.1 fF, for a division of 0.85 onto IN2, which has 1.8 fF of MIN2 gate and about 3 fF of wiring. CC has its top plate on IN2, CSTR1 on VB1 and CSTR2 on VB2.

Charge gain by eq. 3
--------------------

With C_in plus the MIN1 gate at 43.6 fF, C_p at 0.15 fF and a stage 1 gain of 102, eq. 3 of "Design and operation of self-biased high-gain amplifier arrays for photon-counting sensors" gives C_eq = 0.15 + 43.75/102 = 0.58 fF, or 0.276 mV/e at OUT1 (the sizer's figure at tt). The extracted layout of run ci13 has no capacitor from IN to OUT2 or N2, so the in-phase term -C_f(A - 1) is zero today; at its budgets (0.02 fF to OUT2 at a gain near 1100 and 0.3 fF to N2 at about 50) it would take about 22 fF and 15 fF off the input side, and the sizer holds the sum of both under the input capacitance at every locked corner. CC passes 0.85 of OUT1 to IN2 and stage 2 adds 14.0, so the charge gain is about 0.276 × 0.85 × 14.0, or 3.3 mV/e, and 100 electrons move OUT2 by about 330 mV, inside the planned 350 mV swing. The stage 2 pole lies near 2.8 uS / (2π · 2 pF), or 225 kHz, so one microsecond after injection OUT2 has reached most of its step.

Leakage into IN
---------------

The plan budgets about 2 fA of net and 14 fA of gross current into IN, and about 45 fA of net current at VB1 (design review 27 and 30). The sizer's balance step compares the tables' gate currents with these budgets at each locked corner. MIN1's gate passes 0.96 pA to 4.8 pA into IN, 68 to 341 times the gross budget, and the gates on VB1 draw 3.3 pA to 6.3 pA, 73 to 140 times the VB1 budget. At tt and ff, -40 °C the VB1 leakage exceeds MSW1's off current, but MDIO1 still conducts forward, because VB1 must follow the ramp that MIN1's gate current puts on IN (see Selfbias study). MIN2's gate passes 0.13 pA to 0.50 pA into IN2 once the clamp opens, which by itself moves OUT2 by 4 mV to 24 mV over the frame. The leakage-lean gates of the selfbias study are the plan's lever for these budgets.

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
     - signed OUT2 change per volt 50 us after a 10 uV step on IN with VB1 and VB2 held, less the change over the 50 us before the step, as a second reading of gain_held_db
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
     - the frozen part of that noise, from the shut-off diode and bias switch of the node, which the draw is sized from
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

Each of IN, VB1, VB2 and IN2 has two holds, switched from 1e30 Ohm after the transient, and the clocks are held at their frame-end levels for the analyses that follow. The direct hold is 1 Ohm and fixes the node at every frequency. The DC hold is 1 MOhm in series with 1e13 H, so that the node is held for .op and free above a fraction of a hertz. A 1 TOhm hold would move a node by a volt for each picoampere that leaks into it. The ac bench holds IN directly and VB1, VB2 and IN2 for DC, so gain_db is read with the diode loops in place (design review 31), and it then closes the direct holds of VB1 and VB2 for gain_held_db and the step run. The prediction check reads the stage gains with IN, VB1 and VB2 held directly, as the sizer computes them.

gain_db was compared once with a second reading of the same configuration. A 10 uV sine at 3 kHz on IN, with the loops free and read by correlation over two cycles after one cycle of settling, gave 31.97 dB against 31.99 dB from .ac at tt on the extracted cell, with the sine reading of commit e5d5ab6, before the kT/C draw was added (runs/ac_sine.md). A step cannot stand in here, because the loops remove it within about 20 us. The sine transient needed ngspice's gear method, stalled at ss 125 °C and, with the kT/C draw in the deck, stops at its first time point, so it was taken out of the bench and the comparison has not been repeated on the present deck.

The charge bench places three cells in one deck, one with 50 electrons, one with 100 and one without, all with the same bias lines and clocks, so that drift and leakage cancel in the differences. The electrons leave IN as a 10 ns current pulse 20 us after PHI_C2 falls. Reading each step again at the frame end and taking the second 50 electrons on their own follows design review 13 and 14, so that a step that decays within the frame, or one that clips at the OUT2 swing, cannot pass.

The coupling sum was compared once with the capacitor list of the extracted tt netlist. IN to VDD has three capacitors there, 121.6 aF, 121.6 aF and 243.2 aF, or 486.4 aF, and the bench's sum gives 486.42 aF. IN to OUT2, OUT1 and N2 have no capacitor in that netlist.

The spread bench runs the ac bench as a child process for each of 40 mismatch samples, two at a time, each in a folder of its own under the run folder. Its header is the one signoff gives with the mos, res, cap and hbt sections replaced by their _mismatch sections and the seed set to the sample number, which is how signoff draws its own samples, so sample N of the spread bench is signoff's sample N of the ac bench. A sample that fails, or prints no readable gain_db, fails the bench. The spread is taken on the linear gain because the row is about the two-stage voltage gain, and the bench prints every sample's gain on a line of its own. Its only row names tt, so signoff runs it at tt alone. The spread was compared once with awk on the 40 gains that a tt run printed, which gives 331.864 %, the same as the bench (tests/spread.test).

``make mc SAMPLES=N CORNER=C`` runs N mismatch samples of the selfbias and ac benches at one corner with ``signoff sim`` and then benches/mc_summary.tcl, which reads each sample's command.log and prints the least saturation margin, the spread of gain_db and gain_held_db by the spread bench's computation, and the samples that gave no figure or missed the saturation or gain row. runs/mc_tt_200.md records 200 samples at tt.

The noise bench runs the self-bias transient, holds IN, VB1, VB2 and IN2 for the operating point only and runs .noise from 1 Hz to 1 GHz, so IN floats at the noise frequencies and the shot noise of the gate current into it counts (design review 27). The output density is weighted by 4 sin^2(pi f T) for two samples T = 100 us apart and integrated exactly over each interval of the sweep, on a density taken as linear between points. The weighting was tested against white noise through one pole, whose two-sample variance is pi S0 fc (1 - exp(-2 pi fc T)), and against the shot noise of 14 fA on a node, which gives sqrt(I T / q) = 2.96 e (tests/noise.test). The electrons are the OUT2 rms over the greatest charge gain of the sweep. With VB1 and VB2 held the bench gives 39.5 e at tt, against 31.0 e from the white term of eq. 5 and the q I tau term of 1.53 pA into IN, evaluated at the simulated operating point (runs/noise_check.md). The rest is flicker noise, which eq. 5 leaves out.

Every transient bench applies a frozen kT/C draw to VB1 and VB2. A separate ngspice run takes the self-bias transient to 2 us after PHI_C2 falls and runs .noise on VB1 at the frozen bias 200 ns before PHI_C2 rises, and on VB2 at the end of its 2 us settling window, with IN held and the diode loops in place. Each .noise sets both holds of every node (frame::close_hold), so that the direct holds of the VB1 run do not stay on VB2 and IN2 for the VB2 run (design review 32). The main deck then holds one Gaussian draw for each node from a trrandom source seeded by the sample's seed, and delivers C_str times the draw as a charge in 20 ns at that instant, after the node's discharge (design review 16). The charge bench's three cells share one draw. trnoise, which the specification names, draws a new value on every ngspice run whatever the seed, so it cannot give a fixed seed per sample, and this stays on signoff/pending.

The draw is sized from the part of the node's noise that freezes, not from its total (design review 33). While the diode loop acts, VB1 follows the noise of MIN1 and MLD1 at low frequency, and at the freeze the loop holds OUT1 at its balance, so that part is not stored. What is stored is the noise of the elements that set the node once the loop slows or opens, the shut-off diode and the bias switch. Each .noise asks ngspice for its per-device summary, and the bench takes the parts of MDIO1 and MSW1 on VB1, and of MDIO2 and MSW2 on VB2, found in the netlist by their nets, and adds them in quadrature. A device with several instances in the extracted netlist adds its instances the same way. A missing summary, device or value, or a summary line that is not a figure, fails the bench. Both streams of ngspice are kept in separate files (.out and .err), because a note on stderr can otherwise land inside a printed summary line.

.. list-table::
   :header-rows: 1

   * - Node, tt on the schematic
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

The frozen part of VB1 was compared with sqrt(n kT / (2 C_str (1 + A))), with n = I_D / (g_m kT/q) = 1.159 from MDIO1's operating point at the freeze and A = 31.3, the gain from VB1 to OUT1 with the loop in place. This gives 14.57 uV against 13.53 uV from the bench, a ratio of 0.93 (benches/ktc_check.tcl, held within 25 % by tests/ktc_check.test, record in runs/ktc_check.md). A read with VB1 held directly gives a higher gain, because the diode no longer closes the loop through the node and IN's ac source reaches OUT1 as well, so it is not the A of the loop. The node's total equals the quadrature sum of every device's and resistor's part of the summary within 0.001 % on both nodes. MDIO1's part is 11.1 uV of channel noise, 7.0 uV of gate shot noise and 3.0 uV of flicker noise, and the hand value counts the channel noise only.

The .noise runs from 1 Hz, so noise below the inverse of the time since the node was last driven is counted as frozen although it cannot have built up. Where the loop is slow this dominates. At ff_cold in CI run ci24 the frozen part of VB2 is 449 uV, of which MSW2 gives 449 uV (357 uV flicker, 226 uV channel and 151 uV gate shot noise), while MSW2 released VB2 only 2.5 us before the draw and the sizer gives VB2's loop a time constant of 171 us there. At ss_hot the total on VB2 is 1567 uV and the frozen part 37.5 uV. The saturation row held at ff_cold in every sample but one (sample 22, MIN1) with that draw. A lower limit tied to the time since the bias clock is not built.

Testbenches
-----------

Each bench has an xschem testbench in xschem/ that runs the same analyses on the schematic at tt, 27 °C and 1.2 V. A testbench draws the cell as XDUT from pixel_amp.sym, with CIN of 36 fF on IN and CCOL of 2 pF on OUT2, and the bias frame as XBIAS from pixel_bias.sym. pixel_bias.sch holds the four replica diodes and reference currents of benches/frame.spice, with the sizes and currents read from design/pixel_amp.sizes as in pixel_amp.sch. The supplies VSTEP, VCELL and VBIAS, the clocks VPHIRST, VPHIC1 and VPHIC2 and the kT/C draw sources VKTC, VKTCW and BKTC of each bias node are drawn with the xschem device symbols under the names that benches/frame.tcl gives them. XBIAS comes before XDUT in every testbench, as in the bench decks, so a mismatch seed draws the same sample in both.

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

Each kT/C draw is sized from the frozen part of its node, the .noise of the stage's shut-off diode and bias switch (MDIO1 and MSW1 for VB1, MDIO2 and MSW2 for VB2), and the node's whole .noise is printed beside it. Both come from params in SETUP that hold what the noise bench printed at tt on the schematic of the cell sized on the tables of 18 drain voltages:

.. list-table::
   :header-rows: 1

   * - Param
     - Printed as
     - Value
   * - vb1_noise
     - vb1_noise_uv
     - 268.108 uV
   * - ktc_vb1_rms
     - ktc_vb1_rms_uv
     - 13.6437 uV
   * - vb2_noise
     - vb2_noise_uv
     - 472.639 uV
   * - ktc_vb2_rms
     - ktc_vb2_rms_uv
     - 36.8814 uV

The test ktc-rms-follows-noise-bench holds the totals of every testbench to the total, and its rms params to the frozen part, of a fresh run of frame::ktc_noise within 1 %. The bench computes them again for each corner and netlist. The draw comes from a trrandom source that repeats with .option seed, as in the benches.

tb_spread draws the sample of .option seed in SETUP. signoff gives the samples of a row the seeds 1 to N, and with the same seed the ac bench on the schematic netlist draws the same sample, as the comparison at seed 1 shows. The extracted cell lists its devices in another order, so its sample of the same seed is a different draw.

Comparison with the command benches
-----------------------------------

tests/testbench.test runs each netlisted testbench and its command bench at tt on build/pixel_amp.spice, each in its own folder under build/unit/testbench, and compares every figure that the testbench prints. Both sides run without a kT/C draw, the bench through a frame::ktc_noise that returns a zero total and frozen part for each node, and the testbench with vb1_noise, vb2_noise, ktc_vb1_rms and ktc_vb2_rms set to zero in the copy it runs. tb_spread is compared with the ac bench under a header of the kit's mismatch sections at seed 1. A figure that either side does not print, or prints as something other than a number, fails the test, and so does a bench figure that the testbench lacks unless it is one of the three couplings. A copy of tb_noise with CIN at 72 fF must fail the comparison, and does on input_noise_e, noise_gain_mv_per_e and eight other figures. The file runs in about 30 s on one core.

.. list-table::
   :header-rows: 1

   * - Unit
     - Allowed difference
     - Largest difference found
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

The frame-end charge gains are a few microvolts of OUT2 per electron, so their floor of 0.0001 mV/e, 5 uV for 50 electrons, decides them, and the two decks differ there by about a quarter of it.

The testbenches as deck benches
-------------------------------

None of the testbenches can serve signoff as a deck bench as it stands. SETUP sets .temp 27, which signoff rejects at any other corner, and .option seed=1, which would fix every mismatch sample of a spread row to the same draw. The kT/C rms are constants for tt on the schematic, where the command benches take them from a .noise run of the same corner and netlist. tb_selfbias reads the margins and tb_noise the currents into IN from device names of the schematic, which the extracted cell renumbers, so those need ``--schematic`` or the command bench's search by nets. tb_charge cannot give the couplings, which come from the extracted netlist, though a post script could. tb_supply is the nearest to a deck bench once .temp and .option seed leave SETUP, if its kT/C figures are left out, which every transient bench must carry. For these reasons every bench stays a command bench and the testbenches are compared with them.

Extracted results
-----------------

The figures below are from CI run ci27 (runs/ci-time.md), of the cell resized from the tables of 18 drain voltages, on the Magic extraction with resistance and capacitance, without mismatch, with the kT/C draw of each corner's seed 1 applied in every transient bench, sized from the frozen part of each node. The supply current is from the 1.32 V runs, the rest at each corner's own supply. Earlier runs are in the history of this file: the earlier sizes with the same draw (CI run ci24), and the draw sized from the node's total with the VB2 .noise taken through a 1 Ohm hold (CI run ci20).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 °C
     - ss, 1.08 V, 125 °C
     - ff, 1.32 V, -40 °C
     - Row
   * - sat_margin_v
     - 0.078 MIN1
     - 0.008 MCAS2
     - 0.060 MIN1
     - at least 0.05
   * - gain_db, diode loops in place
     - 32.8
     - 21.9
     - 21.6
     - at least 50
   * - gain_held_db
     - 61.0
     - 59.2
     - 60.8
     - at least 50, the project's own row
   * - idd_ua at 1.32 V
     - 8.64
     - 9.56
     - 7.45
     - at most 20
   * - settle_us
     - 96.6
     - 39.1
     - 91.6
     - at most 2
   * - gain_mv_per_e
     - 0.0395
     - 0.00270
     - 0.0123
     - at least 1
   * - input_noise_e, loops in place / held
     - 19.4 / 39.6
     - 19.6 / 37.3
     - 15.8 / 49.0
     - at most 3, stretch
   * - in_gross_fa / in_shot_e
     - 1525 / 30.9
     - 656 / 20.2
     - 3247 / 45.0
     -
   * - vb1_noise_uv / ktc_vb1_rms_uv
     - 268 / 13.3
     - 373 / 16.8
     - 207 / 11.9
     -
   * - vb2_noise_uv / ktc_vb2_rms_uv
     - 420 / 40.5
     - 1532 / 37.5
     - 496 / 451.3
     -
   * - ktc_vb1_uv / ktc_vb2_uv, the draw of seed 1
     - 10.3 / -46.2
     - 13.0 / -42.8
     - 9.2 / -514.3
     -
   * - step_gain, VB held
     - 875
     - 891
     - 1065
     -
   * - stage1_gain_db / stage2_gain_db, loops in place
     - 24.1 / 10.1
     - 24.8 / -1.6
     - 17.0 / 6.1
     -
   * - stage1_held_db / stage2_held_db
     - 39.5 / 22.9
     - 40.0 / 20.5
     - 38.7 / 23.6
     -
   * - f_low_hz / f3db_khz
     - 2492 / 230
     - 2382 / 253
     - 2458 / 213
     -
   * - charge gain 1 us after injection, first 50 e / next 50 e (mV/e)
     - 3.19 / 3.33
     - 2.49 / 2.51
     - 2.90 / 3.32
     -
   * - out1_uv_per_e
     - 283
     - 283
     - 242
     -
   * - hold_us
     - 18.4
     - 12.0
     - 8.6
     -
   * - out2_step_mv / out1_step_mv, 50 mV VDD step
     - -614 / 730
     - -672 / 482
     - -798 / 928
     -
   * - out1_drift_mv
     - 29.5
     - 41.7
     - 11.1
     -
   * - final_out1_v / final_out2_v
     - 0.450 / 0.918
     - 0.568 / 0.810
     - 0.373 / 1.070
     -

Over 40 mismatch samples at each corner the least saturation margin is -0.080 V (ss_hot, sample 17), and 41 of the 120 samples are under 50 mV: all 40 at ss_hot, where MLD2 (23) and MCAS2 (17) are the worst device, and one at ff_cold (0.0498 V, sample 22, MIN1). Every tt sample holds at least 0.053 V (sample 26). The earlier sizes gave -0.034 V at ss_hot and 0.060 V at tt (CI run ci24), with the same 41 samples under the row. The relaid cell lists its devices in another order and so draws other samples for the same seeds, and its ss_hot median rose from -0.010 V to 0.003 V while the tail widened. The nominal runs of both sizes on one tree are in runs/pixel_amp_sizing.md. The supply row and the project's gain_held row are met at every corner. With the diode loops in place the gain row is missed at every corner, by 18 dB to 28 dB, and the gain at 3 kHz spreads 340 % over the 40 tt samples of the spread bench, against 28 % with VB held. The loops' high-pass corner lies close to the 3 kHz reading, so each sample's diode current at the frame end sets its gain. The cell is 27.72 um by 28.26 um.

A held step still does not last. One microsecond after injection the charge gain is 2.49 mV/e to 3.33 mV/e (CI run ci27), and 100 electrons stay inside the OUT2 swing, but by the frame end all but about 1 % of the step is gone, as with the earlier sizes: the stage 1 diode keeps discharging VB1, and a signal that turns it further off is taken back.

The first layout of the sized cell put the two storage capacitors 0.6 um apart, and the extraction gave 1.39 fF from VB1 to VB2. When PHI_C2 rises, MSW2 pulls VB2 down by about 0.6 V, which kicked VB1 down by about 2.4 mV; VB1 reaches OUT1 at a gain of about 37, so OUT1 stood 88 mV high while the stage 2 clamp sampled it, and stage 2 was biased wrong for the whole frame (OUT2 at 0.98 V and a gain of 17 dB at tt). The extraction of the earlier sizes shows the same 89 mV jump. The plates now sit apart with a TopMetal1 VSS shield between them, and a VDD Metal2 strap separates the MSW1 drain from the VB2 wiring, which brings the coupling to 0.003 fF. VB1 still sees 0.18 fF from IN2, which steps by about 0.44 V when the clamp closes.

A 50 mV rise of VDD during the frame drives OUT2 down by 0.57 V to 0.74 V, into its limits, for the reason given for the earlier sizes: MIN1's source follows VDD while C_in holds IN to ground. The supply of an array must stay quiet to well under a millivolt during a frame.

The step reading lies within 2.2 dB of gain_held_db at the three corners in CI run ci27 (-2.2 dB at tt, -0.2 dB at ss_hot and at ff_cold), against 1.9 dB in CI run ci24 and 0.7 dB in CI run ci23 before the draw was resized. It moves with small changes of the deck, so it is a rough second reading of gain_held_db and not a check of it. With the stage 1 gain of the ac bench (39.5 dB, or 94 at tt) and no extracted IN to OUT1 capacitance, eq. 3 gives C_eq = 44.6 fF / 94 = 0.474 fF, or 338 uV/e at OUT1, where 44.6 fF is C_in, 7.6 fF of MIN1 gate and 1.0 fF of extracted wiring at IN as read from the extraction of CI run ci24 (MIN1 is now 0.5 % narrower). The bench reads 283 uV/e 1 us after injection, 16 % less.

Selfbias study
--------------

After a bias clock falls, VB relaxes through the diode, which is then the only element that ties VB to the stage output. While the diode conducts, its loop settles the bias and removes a held step with one time constant, C_str / ((1 + A)·g_d), so the settling row and the charge row pull against each other. The study measures that law on the extracted cell and tries three ways to break it. This section records the first attempt, a designed balance current.

How the study is run
~~~~~~~~~~~~~~~~~~~~

``make study`` runs benches/study.tcl, which runs the selfbias, charge, ac, noise and hold benches through ``signoff sim`` on the extracted cell at the three locked corners, each with the bench parameter ``balance`` swept over none, 10 pA, 30 pA, 100 pA, 300 pA, 1 nA, 3 nA and 10 nA. The balance is taken from the bias lines, so that it follows a reference current and not an off-state leak: an ideal reference in the bench feeds a diode-connected 0.5/5 um PMOS and NMOS, whose mirror outputs pull VB1 up from the cell supply and VB2 down to VSS. A 0 V source in series with each output reads the current delivered (balance1_pa, balance2_pa). For 10 pA the PMOS delivers 10.5 pA at tt, 11.3 pA at ff, -40 °C and 38 pA at ss, 125 °C, where its own leakage adds. The NMOS adds more, so 10 pA gives 81 pA at tt and 792 pA at ss, 125 °C. The sizer's predictions use the delivered currents. At balance none the benches are those of CI, and their figures equal CI run ci27's.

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
