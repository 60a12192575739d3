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

The benches build the bias lines with kit transistors and ideal reference currents, which stay in the bench. VRST is the gate of a diode-connected replica of MIN1 carrying the stage 1 current (6 uA) from VDD, so that MIN1 carries that current after reset whatever the supply. VRST2 is a replica of MIN2 carrying 4 uA to VSS. VCASP comes from a 0.4/0.5 um PMOS diode at 6 uA and VCASN from a 0.15/1 um NMOS diode at 4 uA.

Hand sizes
----------

The sizes below are a first hand design. The sizing tool is to replace them. Transistor figures are from runs/pixel_amp_devices.spice, which biases each amplifier transistor alone at its current (tt, 27 °C, 1.2 V).

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Current
     - VGS (V)
     - gm (uS)
     - gds (uS)
     - vdsat (V)
     - Gate leakage (pA)
   * - MIN1
     - 3/0.5
     - 5.8 uA
     - 0.507
     - 64.5
     - 1.61 at VDS 0.3 V
     - 0.172
     - 2.6
   * - MLD1
     - 0.6/2
     - 5.9 uA
     - 0.580
     - 33.4
     - 1.04 at VDS 0.5 V
     - 0.299
     - 6.6
   * - MIN2
     - 1/0.5
     - 3.8 uA
     - 0.386
     - 52.8
     - 2.70 at VDS 0.3 V
     - 0.150
     - 0.38
   * - MLD2
     - 0.5/1
     - 4.0 uA
     - 0.756
     - 18.8
     - 0.25 at VDS 0.6 V
     - 0.337
     - 2.8

MIN1 keeps the 3/0.5 um of the plan. At 6 uA it runs at gm/ID of 11 S/A, below the planned 18 to 22 S/A, because weak inversion at this current needs a gate of about 20 um by 0.5 um, with seven times the gate leakage into IN. MLD1 keeps 0.6/2 um, which puts its vdsat at 0.30 V and its gm/ID at 5.6 S/A. Its gate leaks 6.6 pA out of VB1 at this bias, three times the plan's figure, and that current discharges CSTR1 at about 19 mV per millisecond.

With the cascode, the stage 1 output conductance is set by MLD1, so the stage 1 gain is about gm(MIN1)/gds(MLD1) = 64.5/1.04, or 62 (36 dB), below the 40 dB target. The DC gain of stage 2 is about gm(MIN2)/gds(MLD2) = 211, but the 2 pF column line puts its output pole near 0.25 uS / (2π · 2 pF), or 20 kHz, so a step is read on the integrating part of the response. One microsecond after a step on IN2, OUT2 has moved gm(MIN2) · 1 us / 2 pF, or 26 times that step.

The switches are small: MRST 0.15/0.5 um PMOS in its own n-well tied to VRST, MSW1 0.15/1 um PMOS, MSW2 0.15/1 um NMOS and MCLP2 0.15/0.5 um NMOS. MDIO1 is 0.15/1 um. MDIO2 is 0.15/10 um so that VB2 cannot charge past the balance before OUT2 has slewed into its load (review finding 12). MCAS1 is 2/0.5 um and MCAS2 1/0.5 um.

Each CSTR is 11 um by 21.05 um of cap_cmim, 347 fF of area term and 2.6 fF of edge term, 350 fF in all. CC is 6 um by 6 um, 56 fF. A tt .ac run of CC into MIN2's gate and MCLP2's drain gives 0.946 of OUT1 at IN2 before layout.

Charge gain by eq. 3
--------------------

With C_in plus the MIN1 gate at 46 fF, C_p at 0.15 fF and a stage 1 gain of 62, eq. 3 of "Design and operation of self-biased high-gain amplifier arrays for photon-counting sensors" gives C_eq = 0.15 + 46.15/62 = 0.89 fF, or 0.18 mV/e at OUT1. Times 0.946 at IN2 and 26 at OUT2 after 1 us, that is 4.4 mV/e, so 100 electrons would move OUT2 by about 440 mV, past the planned 350 mV swing. The charge bench is not built, so this is not yet a measured figure.

Leakage into IN
---------------

The plan's 0.6 pA budget for leakage into IN is wrong by about 200 (review finding 15). 0.6 pA over 100 us is 375 electrons. Holding OUT2 to 5 mV over the frame at about 3 mV/e allows 1.7 electrons, or about 3 fA of net current into IN. MIN1's gate alone leaks 2.6 pA at the bias of the table above, so the budget is out of reach without cancellation, and the selfbias study is to record an attempt that cancels the MIN1 gate current.

Selfbias study
--------------

The study of the settling row is not run yet. The first schematic runs show the hazard of review finding 1: after PHI_C2, OUT1 keeps rising as MDIO1 discharges VB1, IN2 follows, and OUT2 falls into the triode region of MCAS2 and MIN2. The figures of each corner are in the signoff run named in runs/ci-time.md, and the settling, saturation and gain rows stay on signoff/pending with those figures. No remedy has been tried yet, so none of the three attempts that an out-of-reach row needs is recorded.
