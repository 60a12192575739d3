Design review
=============

The plan was reviewed before any design work. Findings 1 to 12 come from that review, findings 13 to 17 from a second reading of the plan, and findings 18 and 19 from the first schematic runs of this project. Severity is critical where a binding row cannot be met as planned, major where a row or a check can pass on a broken cell, and minor otherwise. "Not yet" means that no test or run covers the finding today, and every such finding has a row in signoff/pending.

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
     - MSW1 is a PMOS driven by PHI_C1_N.
     - selfbias bench at three corners; the ss -40 °C crossing is not run yet
   * - 8
     - A prediction check that writes its own misses to the pending list passes the swapped_columns fault.
     - major
     - The pending list is kept by hand and the check never writes it. Not built.
     - not yet
   * - 9
     - IN to OUT2 coupling is in phase with IN at a gain near 1000 and closes a latching loop at about 0.05 fF.
     - major
     - OUT2 leaves the cell on the side away from IN, and the charge bench is to print the extracted couplings. The charge bench is not built.
     - not yet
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
     - The charge bench must read 1 us after injection and again at the frame end and report the smaller gain. Not built.
     - not yet
   * - 14
     - With every in-phase coupling at its budget, the IN load shrinks to about 15 fF, 100 e clip OUT2, and a clipped step still reads above 1 mV/e.
     - major
     - The sizer must budget the sum of the in-phase terms, N2 included, at the highest-gain corner, and the charge bench must inject 50 e and 100 e and report the smaller incremental gain. Not built.
     - not yet
   * - 15
     - The 0.6 pA budget for leakage into IN lets 375 electrons in over 100 us. Holding OUT2 to 5 mV allows about 3 fA.
     - critical
     - The budget is corrected to 3 fA net into IN. The study with IN floating and an attempt that cancels the MIN1 gate current are recorded in doc/pixel_amp.rst as they are run.
     - not yet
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
     - ngspice adds 1 pS from every node to ground, so a 1 TOhm hold is outweighed by it. In the first tt run, .op through 1 TOhm put VB2 at 0.662 V against 0.435 V at the frame end.
     - major
     - The ac bench holds each node through a 1e9 H inductor, a short for .op and an open above a few hundred hertz, switched in by a series resistor after the transient.
     - ac bench, op_agreement_mv
   * - 19
     - The device table of the plan gives MRST's body as VDD, while the text ties its n-well to VRST.
     - minor
     - MRST's body is VRST in the schematic and in the layout.
     - lvs
