kaypixelsizer
=============

kaypixelsizer sizes transistors by the gm/ID method from device tables that it makes itself with ngspice and the kit's PSP models. It runs in tclsh 8.6 with no compiled extension. It makes the tables, looks figures up in them, sizes pixel_amp from a spec file and checks its own prediction against ngspice.

Device tables
-------------

``kaypixelsizer sweep`` simulates one 5 um wide, single-finger transistor of each lv device at every grid point, with the kit's schematic default pre_layout=1, and writes one table per device, process section and temperature. Beside it four single-finger devices of 0.15, 0.4, 1.2 and 5 um with pre_layout=0, the flag that the extracted netlist carries, give the leakage of the device as it is drawn. The sections are mos_tt, mos_ss and mos_ff of the kit's cornerMOSlv.lib, and the temperatures are -40, 27 and 125 °C, so a full sweep writes 18 files named build/tables/DEVICE.PROCESS.TEMP.tsv (for example build/tables/sg13_lv_pmos.ss.125.tsv). The tables are build products and are not committed. ``make tables`` makes them, and CI makes them on every run.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5 and 8 um
   * - VGS
     - 0 to 1.32 V in 20 mV steps
   * - VDS
     - 0.01, 0.05, 0.1 to 0.5 in 50 mV steps, 0.6 to 1.1 in 100 mV steps, and 1.32 V (18 points)
   * - VSB
     - 0, 0.2, 0.4 and 0.6 V

Each table is one ngspice process with one thread, in its own run folder under build/tables/run/. The deck holds the twelve lengths side by side and runs one DC sweep of VGS for each VDS and VSB. The Tcl side turns the operating-point values of the PSP instances into rows, writes the table under a temporary name and renames it when it is complete, so a failed sweep leaves no table under its final name. An error line in the ngspice log, a non-zero exit, a missing model section, an unknown kit or device, an unwritable folder and sweep data of the wrong shape each stop the sweep with a message that names the cause.

Columns
-------

The comment lines at the top of a table name the generator, the kit with its change-log release and model revision, the model section, the device, the temperature and the units. The header line names the columns, and the reader finds them by name.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - L, VGS, VDS, VSB
     - um, V
     - grid point
   * - gm/ID
     - S/A
     - gm / ids
   * - gm/gds
     - 
     - intrinsic gain
   * - ID/W
     - A/um
     - drain current per micrometre of width
   * - Cgg/W
     - F/um
     - total gate capacitance per micrometre, cgg + cgsol + cgdol
   * - vdsat
     - V
     - the PSP figure vdss
   * - vth
     - V
     - threshold voltage at the grid point's VDS and VSB
   * - gds/W
     - S/um
     - output conductance per micrometre
   * - ID/W@W
     - A/um
     - channel current per micrometre of the drawn device W um wide
   * - il/W@W
     - A/um
     - the rest of its drain current per micrometre, junction, GIDL and gate overlap
   * - ig/W@W
     - A/um
     - its gate current per micrometre

The last line of a table is the CRC-32 of everything above it (``# crc32: N``). Where the reader finds it and it matches, the rows are the ones that the sweep checked as it wrote them, so they are taken as they are, in the sweep's order (L outermost, then VSB, VDS and VGS), and each row is split into numbers when a lookup first reads it. A table without the line, or whose text no longer matches it, is read line by line and every field is checked, and its rows may come in any order. A checksum line that does not hold a number fails the read. The line is what lets the sizer load the 18 tables in about 0.1 s each.

PMOS voltages and currents are stored as magnitudes, with the signs of the NMOS table. ig/W@W is positive for current into an NMOS gate and out of a PMOS gate, which is the normal direction in inversion. A 0 V meter in the drain and in the gate of each drawn device reads its terminal currents. The drawn columns exist because the gate current per micrometre is not a property of the width. At the same current per micrometre a 0.15 um NMOS of L = 2 um passes 3.8 to 6.1 times the gate current per micrometre of a 5 um one, a 0.15 um PMOS of L = 0.13 um 0.37 to 0.64 times, and pre_layout=1 adds 35 % to the gate current of a 0.51/0.13 um PMOS. The off current at VGS = 0 of a 0.15/4 um NMOS per micrometre is 0.46 of the 5 um figure at ss 125 °C and 4.4 times at ff -40 °C (runs/gate_currents.md). The operating-point cgg of the PSP model leaves out the gate overlap capacitance, about a quarter of the total for a 0.5 um device in saturation, so the sweep adds cgsol and cgdol. The sum is the capacitance that an .ac source at the gate sees.

Below about 0.2 V of VGS the PMOS gm/ID and gm/gds can be negative, because the off-state drain leakage falls as VGS rises. These rows are kept as the model gives them.

Lookup
------

The reader refuses a missing column, a short row, a field that is not a plain number, a repeated or missing grid point, an empty file and a table of another device, naming the file and line. A figure is interpolated linearly in VGS, VDS and VSB and linearly in log L from the 16 grid points around the request. ID/W, gds/W and the drawn channel currents are interpolated in log. The drawn gate and other drain currents are interpolated in log where the 16 points share a sign and linearly where they do not. gm/gds is not interpolated as a ratio but formed from the interpolated gm/ID, ID/W and gds/W, because gds falls by decades across the saturation knee and a ratio interpolated across it does not follow the device. A request outside the grid fails with the range that the table covers, so nothing is extrapolated.

The VDS axis is dense between 0.1 and 0.5 V, where the knee lies for most biases, because neither linear nor log interpolation followed gds across a knee that fell between the earlier points 150 mV apart (runs/tables.md). ``kaypixelsizer score`` measures the lookup against ngspice operating points at random off-grid points. Each point has its own 5 um device with its own three sources, and the points of one device, process and temperature share one .op deck. The points come from a fixed seed (7919 unless ``--seed`` gives another), with the device, process and temperature drawn from the tables, L log-uniform from 0.13 to 8 um, VGS from 0.25 to 1.32 V, VDS from 0.01 to 1.32 V and VSB from 0 to 0.6 V. Each point is classed by the ngspice vdsat as saturated (VDS at least vdsat + 50 mV), edge (within 50 mV below that) or triode. The command prints, per class and figure, the points within 10 %, the median error and the worst point, lists every gm/gds point outside 10 %, and writes every point to score.tsv in its run folder. It is a record and exits 0 whatever the misses. A failed ngspice run, a missing or garbled printed value, or a lookup that fails stops it. The scores of the tables before and after this grid are in runs/tables.md, and tests/score.test runs eleven fixed points in every unit run.

The inverse lookup returns VGS for a wanted gm/ID at a given L, VDS and VSB. gm/ID is read at every grid VGS from 0.05 V up, the peak is found, and the VGS is interpolated on the falling branch from the peak to 1.32 V. Points below 0.05 V are left out, because the off-state leakage can put a false peak there. A gm/ID above the peak or below the value at 1.32 V fails with the reachable range.

On the command line a bare number is taken in the unit of its key: L in um, the voltages in V and gm/ID in S/A. A value with a SPICE scale suffix (f, p, n, u, m or k, in either case) is SI, as in the spec file, so L=450n, L=0.45u and L=0.45 give exactly the same value. Note that M is milli and meg is not accepted. A value that is neither form fails with the key and the value. A device or corner with no table in the tables folder is refused with the devices, or the corners of that device, that the folder holds, and a folder with no tables at all is refused with a pointer to ``make tables``.

The tables are drawn at a width of 5 um. At L = 0.5 um and a fixed VGS of 0.45 V a 0.5 um wide NMOS carries 27 % less current per micrometre than the table gives, but at the same gm/ID its ID/W stays within 6 % of the table, and so do widths of 0.15 um and 2 um (runs/tables.md). A width taken from ID/W at a wanted gm/ID is therefore much closer than one taken at a fixed VGS.

The leakage of a device w um wide is read from the two drawn widths around it, with its per-device current interpolated linearly in width; above 5 um it scales with width from the 5 um device, and below 0.15 um the lookup fails. At a fixed VGS (an off switch, or a diode at rest) the drawn columns are read at that VGS. A device that carries a set current is read on each drawn width's own VGS for the same current per micrometre, because a narrow device needs a VGS tens of millivolts from that of the 5 um table and the gate current follows VGS steeply: for MLD1 at 0.67/2.0 um the 5 um table's VGS gives a gate current 16 % low. The other figures of the sizer still come from the 5 um device.

``kaypixelsizer leakage design/pixel_amp.sizes`` (``make leakage``, run by ``make test``) checks this against single devices. At each locked corner it solves the sized cell on its supply, takes the bias of MIN1, MLD1, MDIO1, MDIO2 and MSW2 there, and runs each device alone with pre_layout=0 and the source and drain areas and perimeters that the cell's extraction writes (0.34 um of diffusion each side from 0.3 um of width up, 0.1005 um² and 1.34 um at 0.15 um). MIN1 and MLD1 are set to their current by a gate sweep in 1 mV steps, read where the drain current reaches it, the diodes by a current source and MSW2 at VGS = 0. The gate current of each and the off current of MSW2 must lie within 10 % of the sizer's figure, or be listed on signoff/pending under sizer:leakage:CORNER:DEVICE.FIGURE. The figures before and after the drawn columns are in runs/gate_currents.md.

Sizing
------

``kaypixelsizer size design/pixel_amp.spec`` writes design/pixel_amp.sizes and prints a report that names the row or the spec entry behind each choice. The spec file holds the bias currents, the capacitances (C_in, C_str, the 2 pF column load, C_p and the in-phase couplings with their budgets), the specification's rows, the design targets, the leakage budgets, the designed balance at VB1 and VB2, the gm/ID of each amplifier transistor, the lengths each device may take and, for MDIO2, a width that replaces the smallest one. Values are SI units with the SPICE scale suffixes. A missing, repeated, unknown or garbled entry and a current that is not above zero (or below zero for the designed balance) stop the sizer with the file and line.

The procedure follows the seven steps of the plan. Every device is looked up at its own VSB and at the drain voltage of the sized cell, and steps 2 to 6 run three times so that each device is sized at the levels that the others give it.

.. list-table::
   :header-rows: 1

   * - Step
     - What the sizer does
   * - 1, 4
     - Stage 1 starts at the spec's current and rises in the spec's steps until the white term of eq. 5 closes at the input_noise row or the supply budget binds. A step of zero keeps the first current. The kT/C term of eq. 1 on C_str is reported; it is frozen for the frame and does not enter the two-sample noise.
   * - 2
     - MIN1 takes the length with the least gate current into IN at its gm/ID. MLD1 takes the shortest length that gives the planned stage 1 gain, and MCAS1 the shortest that keeps the cascode side of the output conductance under the spec's share of the load's.
   * - 3
     - eq. 3 gives C_eq and the charge gain, with the in-phase couplings to OUT2 and N2 entered as -C_f(A - 1). At their budgets the same couplings must leave the positive-feedback loop gain under one at every locked corner.
   * - 5
     - The VCASP and VCASN diodes of the bias block are sized to split each stack between input and cascode for the greatest least margin at 1.08 V over all nine table corners and at the three locked corners on their own supplies, keeping room for the signal swing at the output where any split allows it. The least margin at 1.08 V is reported for each corner.
   * - 6
     - MIN2 takes the length with the least gate current into IN2. MLD2 takes the shortest length giving what the total gain still needs; where the swing bound is the lower, so that the signal electrons stay inside the OUT2 swing at the corner of highest charge gain, it takes the longest length whose gain stays under that bound. CC is square and sized for the spec's division onto IN2. MDIO2 takes the shortest length at which VB2 overshoots by no more than the spec's share of the stage 2 current while OUT2 slews into its load, at every corner and 1.32 V. With the delayed hold it is then widened in steps of the smallest width, while the overshoot holds, until MLD2 keeps the saturation row at every corner at 1.08 V. A width that the spec gives for MDIO2 is kept as it stands, and the length is chosen at that width.
   * - 7
     - The balance step (below) reports the regime of MDIO1 and MDIO2 with the loop's time constant or the drift of its node at all nine corners, and compares the currents into IN and VB1 with their budgets at the locked corners.

With the spec's delayed hold keys, MLD1's length is chosen by the frozen drift instead (below), and a hold step sizes the holds and timers.

The switches take the spec's length and the smallest width that charges their load within a fifth of the window at ss, -40 °C and 1.08 V. W is rounded to the 5 nm grid and is at least 0.15 um, and m counts parallel kit devices only.

The sizer finds the VGS for a current on the interpolated tables directly. At fixed L, VDS and VSB, log ID/W is linear in VGS between grid points, so a search over the grid points finds the interval and the crossing is solved there. For a diode-connected device VDS follows VGS, log ID/W is quadratic in VGS between the grid points of both axes, and the crossing is solved from three points of that interval. Every operating point is kept for the run, because the headroom step asks for the same points again for each of its 574 candidate splits. A run of the paper's cell took about 5 s on one core (runs/pixel_amp_sizing.md).

The operating point that the sizer predicts is the end of the frame. The replicas of the bias block set IN and IN2, so each stage carries the replica's current at its own drain voltage. Each diode still carries the discharge that its bias clock started, C_str·n·kT/q / ((1 + A)·t) with n·kT/q from the diode's own gm/ID, and on top of it the leakage at its bias node that drives it forward. The headroom step takes the same model at margin_from (2 us) after the last bias clock, where the saturation row starts to be read and the discharge squeezes each load the most.

A row that no size meets stops the sizer with the row and the best value reached: the supply budget before anything is sized, and after sizing the saturation margin at 1.08 V, the gain and charge gain at the locked corners, the OUT2 swing and the latch check. A specification row that signoff/pending holds open for pixel_amp (pixel_amp:spec:ROW) is reported with the same message and does not stop the sizer, so the list stays the one record of what is unmet. The design targets, the swing and the latch check always stop it.

Delayed hold
------------

The spec keys hold_delay1, hold_delay2, their windows (hold1_earliest, hold1_latest, hold2_earliest, hold2_latest), timer_cap, timer_threshold and timer_sink_width describe the cell's holds. They are given all together or not at all. With them the operating point freezes when each hold opens: each diode keeps the discharge current it carried at its stage's delay, both in the headroom step and at the end of the frame.

The hold step takes the timing plate (timer_cap on a side) and the reference current that discharges it from the nominal supply to the threshold in hold_delay1, C_T (1 - threshold) VDD / hold_delay1. MTS1 takes the spec's sink width and length, and MTS2 the same length with its width scaled by the ratio of the delays. Each delay is then computed at the three locked corners' supplies, with the mirrored current unchanged, and one outside its window stops the sizer naming the corner. The first inverter of each timer gets the PMOS width at which its current at the threshold equals that of its NMOS at the smallest width, both at half the supply across them at tt, and the holds, resets and the other inverters take the smallest width at the spec's lengths. The reference current goes into the sizes file as ``current timer``.

Once the holds are open, MIN1's gate current ramps IN, which OUT1 follows at 1 / C_eq of eq. 3, and the gate current out of VB1 ramps VB1, which OUT1 follows at the load's gain from VB1. The frozen drift of OUT1 over the frame is the sum of the two. For each allowed MLD1 length the whole stage sizing is rerun, and the length kept is the one whose drift is least at the worst locked corner while stage 1 keeps stage1_gain_db at tt. Both gate currents are read as drawn at each candidate's current. An earlier form took them from an .op of each candidate at the 5 um table's VGS, which put MLD1's 16 % low. With the drawn currents the rule took 1.5 um where 2 um was allowed, and the extracted cell at 1.5 um missed the gain row at tt and ff_cold, so the spec now starts MLD1 at 2 um (runs/gate_currents.md). The report gives the drift at each locked corner with both parts. The leakage of the holds and of MRST is not counted.

Balance step
------------

With the delayed hold the loop exists only until the hold opens, so the step describes each loop as it would run on, and the frozen drift above is the figure of the frame. The step is kept for the paper's cell and for its tests.

Each stage's load gate node (VB1, VB2) is tied to the stage output only by its diode shut-off switch (MDIO1, MDIO2). The balance step sums the currents that meet at each node, finds where the diode rests, and gives the time constant of the loop that the diode closes around its stage,

::

    tau = C_str / ((1 + A) * g_d)

where A is the gain from VB to the stage output and g_d the diode's conductance. The net current at a node counts positive in the direction that drives its diode forward.

.. list-table::
   :header-rows: 1

   * - Node
     - Drives the diode forward
     - Drives it backwards
   * - VB1
     - MSW1's off current and the designed pull-up balance_vb1 from VDD
     - the gate currents of MLD1 and MDIO1
   * - VB2
     - MSW2's off current and the designed pull-down balance_vb2 to VSS
     - the gate currents of MLD2 and MDIO2

Each loop must also follow its input's ramp, and that current flows through the diode as well. MIN1's gate current charges IN, so MIN1's current falls, and VB1 must fall by gm(MIN1) / gm(MLD1) of the IN ramp to keep MLD1 at the same current. Only MDIO1 can take that charge off VB1, so it carries C_str·gm(MIN1)/gm(MLD1)·I_IN / C_IN forward, with C_IN the 36 fF detector capacitance plus MIN1's gate. OUT1 follows VB1, CC passes its share of that ramp to IN2 beside MIN2's own gate current, and VB2 must move by gm(MIN2) / gm(MLD2) of the IN2 ramp. The step adds these tracking currents to the nets. At tt 27 °C it is 56 pA at VB1, against a net leakage of -4.0 pA, so MDIO1 conducts forward where the leakage alone would drive it backwards. The extracted cell of CI run ci27 confirms this: MDIO1 carries 31 pA to 35 pA from 25 us after PHI_C2 to the frame end, although MSW1 passes only 0.34 pA into VB1 (runs/selfbias_study.md). The tracking currents enter the balance step only, and the operating points of the sizing steps do not include them yet.

The designed balance is taken from the bias lines. Both currents are spec keys in A (zero is allowed), and the sizer also adds them to the operating point, so the diode current and the stage levels follow the balance. With both at zero the sizes are the same as without them.

.. list-table::
   :header-rows: 1

   * - Regime
     - Net current
     - g_d
   * - forward
     - at least the diode's current at 3 kT/q
     - gm + gds of the diode-connected device at the net current
   * - near zero
     - above zero and below that current
     - gm + gds of the diode-connected device at its voltage, which near zero bias is the channel's own conductance and not I / (n·kT/q); below 10 mV, the first VDS of the tables, it is taken at 10 mV
   * - reverse
     - zero or below
     - none, because no equilibrium exists. VB drifts at net / C_str and the stage output at A times that, in the opposite sense.

3 kT/q is taken at the corner's temperature, which gives 60 mV at -40 °C, 78 mV at 27 °C and 103 mV at 125 °C. A diode that rests below 10 mV is reported at 10 mV. Each loop is described twice: at the frame's equilibrium, where the diode carries the net current alone, and 21 us after PHI_C2 falls, where the discharge C_str·n·kT/q / ((1 + A)·t) still flows on top of the net. Stage 1's clock is released bias_gap + bias_pulse (4.5 us) before PHI_C2 falls, so its t is 25.5 us.

The sizer reports the step at all nine table corners. The three locked corners are solved at their own supplies (1.2 V at tt 27 °C, 1.08 V at ss 125 °C and 1.32 V at ff -40 °C) and the other six at the nominal 1.2 V, and each line names its supply. At each locked corner the gross current into IN (the sum of magnitudes) and the net current are compared with leak_in_gross and leak_in_net, and the net leakage into VB1 without the designed balance with leak_vb1_net. A current within its budget is reported as within it, and one over it with its ratio to the budget. MIN1's gate is the only term at IN that the tables hold, because MRST's gate and junction are not in them, and the line says so. A table whose drawn gate current columns are missing or hold a field that is not a number stops the step at the table read.

``kaypixelsizer balance SIZES`` gives the same figures for a sized cell at the three locked corners. It takes the devices and the stage currents from the sizes file, and C_str, the clock times, the supplies and the designed balance from the spec (design/pixel_amp.spec unless ``--spec`` names another). ``--vb1`` and ``--vb2`` set the designed balance in place of the spec's, and ``--after`` sets the time after PHI_C2 falls (21u by default), each in SI units with an optional SPICE scale suffix. It prints one tab-separated table with a header line and one row per corner and node, with numbers in %.6g.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - corner, node
     - the locked corner and vb1 or vb2
   * - balance_a, net_a
     - the designed balance and the net leakage in A, balance included
   * - regime
     - forward, near_zero or reverse
   * - diode_v, conductance_s
     - the diode's voltage in V and g_d in S at the frame's equilibrium, both 0 in reverse
   * - tau_end_s
     - tau at the frame's equilibrium in s, Inf in reverse
   * - tau_after_s
     - tau in s at the ``--after`` time with the discharge flowing, Inf where the net outruns the discharge
   * - tracking_a
     - the current in A that lets the loop follow its input's ramp, positive forward
   * - pole_s
     - the output pole of the stage in s, C_load / g_out for stage 2 and 0 for stage 1, whose output pole lies at a few nanoseconds. A step held at OUT2 is seen through it, so a decay read at OUT2 is compared with tau_after_s plus pole_s.
   * - out_drift_v_per_s
     - the rate of the stage output in reverse, rising positive, and 0 in the other regimes

Without a designed balance the tracking current keeps MDIO1 forward at tt 27 °C (81 mV) and ff -40 °C (131 mV), and near zero at ss 125 °C (24 mV), where the leakage alone would drive it backwards at the first two. MDIO2 is forward at all three. With ``--vb1 1n --vb2 1n`` both diodes are forward at every locked corner, with tau from 0.29 us to 0.80 us. The study's comparison of these figures with the extracted cell is in pixel_amp's reference, section Selfbias study.

The sizes file
--------------

Each device has a row of the size table with w and l in um and m. After it, one prediction table for each locked corner gives each amplifier transistor's predicted id, vgs, vds, vsb and vdsat, gm and gds in uS, gm/ID and the low-frequency gain of its stage with VB held, so that a change of the prediction alone leaves the size table as it was. Each of these tables follows a line such as ``corner ss_hot ss.125 1.08``, with signoff's name of the corner, the table corner and the supply in V. The sizer solves each corner as it solves tt, at the end of the frame on the corner's own supply, with each diode keeping the current it carried when its hold opened. An older file with a single prediction table and no corner line still loads, as runs/paper_cell/pixel_amp.sizes does. Two current lines give the bias references of the benches, and the printed report follows as comment lines. The file is the only source of sizes: the schematic reads it through tcleval attributes, the layout script and the benches read it too. CI rewrites it into build/pixel_amp.sizes, and signoff's rebuilt check holds the committed file equal to that copy.

Prediction check
----------------

``kaypixelsizer predict design/pixel_amp.sizes`` runs at each corner of signoff/pixel_amp.limits.toml in turn, tt (27 °C, 1.2 V), ss_hot (ss, 125 °C, 1.08 V) and ff_cold (ff, -40 °C, 1.32 V). At each it recomputes the prediction from that corner's tables at the sizes and operating point that the file records for the corner, runs the self-bias transient of benches/frame.tcl on the schematic netlist, reads gm, gds, VGS, VDS, vdsat and the drain current of each amplifier transistor at the end of the frame, and measures each stage gain at 100 Hz by .ac with IN, VB1, VB2 and IN2 held at their frame-end levels. The check writes the corner's header, with signoff's MOS and MIM sections, temperature and supply, and a .spiceinit in build/predict/CORNER/. A sizes file without a prediction for one of the corners, or with one at another table corner or supply, stops the check before the first run.

Each gm, gds and stage gain must lie within 20 % of the simulated value, and the other figures are printed. A known miss is entered in signoff/pending under sizer:predict:CORNER:DEVICE.FIGURE, such as sizer:predict:ss_hot:MIN2.gds, with both values and its cause. The check fails on a miss that is not listed, on a listed miss that is met, on a listed key that it does not know or that names a corner it does not run, and it never writes the list. ``make predict`` runs it, and ``make test`` runs it on every landing. Because the prediction is recomputed with the table reader in use, the swapped_columns fault of signoff/pixel_amp.toml is caught without a new sizing run.

MCAS1's gds, once 23 % high at tt, lies within 20 % at all three corners (+5.5, +18.1 and +7.4 % at tt, ss_hot and ff_cold in the check of 23 Dec). Its operating point still differs from the simulation's. The cascode source N1 stands 26 to 29 mV above the sizer's level, as VCASP does, because the sizer takes the VGS of the 0.425/0.5 um MBCASP from the 5 um device (0.785 V at 6 uA, where an .op of the device at its own width gives 0.750 V), and OUT1 stands 9 to 36 mV above, partly because MDIO1's diode voltage comes from the 5 um device too and partly from the step of VB1 when the hold opens, which the sizer does not model. Only the gate and off currents are read as drawn.

Command line
------------

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``kaypixelsizer sweep [--device D] [--corner P.T] [--jobs N] [--kit K] [--out DIR]``
     - makes the tables; the defaults are both devices, all nine corners, one job per core, ihp-sg13g2 under PDK_ROOT (/opt/pdk if unset) and build/tables
   * - ``kaypixelsizer leakage SIZES [--spec SPEC] [--tables DIR] [--pending FILE] [--run DIR]``
     - compares the sizer's gate and off currents with single devices at the three locked corners; the defaults are design/pixel_amp.spec, build/tables, signoff/pending and build/leakage
   * - ``kaypixelsizer lookup D P.T FIGURE L=.. VGS=.. VDS=.. VSB=.. [--tables DIR]``
     - prints one interpolated figure
   * - ``kaypixelsizer lookup D P.T VGS L=.. VDS=.. VSB=.. gm/ID=.. [--tables DIR]``
     - prints the VGS that gives the wanted gm/ID
   * - ``kaypixelsizer size SPEC [--tables DIR] [--out SIZES] [--pending FILE]``
     - writes the sizes file beside the spec, or to SIZES, and prints the report; the default pending list is signoff/pending
   * - ``kaypixelsizer predict SIZES [--tables DIR] [--netlist FILE] [--pending FILE] [--run DIR] [--limits FILE]``
     - compares the prediction with ngspice at signoff's corners; the defaults are build/tables, build/pixel_amp.spice, signoff/pending, build/predict and signoff/pixel_amp.limits.toml
   * - ``kaypixelsizer balance SIZES [--spec SPEC] [--vb1 I] [--vb2 I] [--after T] [--tables DIR]``
     - prints the balance step at the locked corners; the defaults are design/pixel_amp.spec, the spec's balance, 21u and build/tables

For example, ``bin/kaypixelsizer lookup sg13_lv_nmos tt.27 VGS L=0.5 VDS=0.6 VSB=0.4 gm/ID=15`` prints 0.385784. A failed command prints its message on standard error and exits with 1, and a call without a known command prints the usage and exits with 2. The balance command also exits with 2 on an unknown option, a missing sizes file argument or an option value that is not a current or time.

The committed file tests/cases/sg13_lv_nmos.tt.27.slice.tsv holds 112 rows of the tt 27 °C NMOS table, and the tests compare it with the fresh table. ``make slice`` rewrites it from the current table, so it is run only when the table is meant to change.
