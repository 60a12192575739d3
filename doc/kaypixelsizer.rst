kaypixelsizer
=============

kaypixelsizer sizes transistors by the gm/ID method from device tables that it makes itself with ngspice and the kit's PSP models. It runs in tclsh 8.6 with no compiled extension. Today it makes the tables and looks figures up in them. The sizing procedure and the prediction check are not built yet, and signoff/pending lists them.

Device tables
-------------

``kaypixelsizer sweep`` simulates one 5 um wide, single-finger transistor of each lv device at every grid point and writes one table per device, process section and temperature. The sections are mos_tt, mos_ss and mos_ff of the kit's cornerMOSlv.lib, and the temperatures are -40, 27 and 125 °C, so a full sweep writes 18 files named build/tables/DEVICE.PROCESS.TEMP.tsv (for example build/tables/sg13_lv_pmos.ss.125.tsv). The tables are build products and are not committed. ``make tables`` makes them, and CI makes them on every run.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5 and 8 um
   * - VGS
     - 0 to 1.32 V in 20 mV steps
   * - VDS
     - 0.01, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9 and 1.32 V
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
   * - ig/W
     - A/um
     - gate current per micrometre

PMOS voltages and currents are stored as magnitudes, with the signs of the NMOS table. ig/W is positive for current into an NMOS gate and out of a PMOS gate, which is the normal direction in inversion. The operating-point cgg of the PSP model leaves out the gate overlap capacitance, about a quarter of the total for a 0.5 um device in saturation, so the sweep adds cgsol and cgdol. The sum is the capacitance that an .ac source at the gate sees.

Below about 0.2 V of VGS the PMOS gm/ID and gm/gds can be negative, because the off-state drain leakage falls as VGS rises. These rows are kept as the model gives them.

Lookup
------

The reader refuses a missing column, a short row, a field that is not a plain number, a repeated or missing grid point, an empty file and a table of another device, naming the file and line. A figure is interpolated linearly in VGS, VDS and VSB and linearly in log L from the 16 grid points around the request. ID/W is interpolated in log. A request outside the grid fails with the range that the table covers, so nothing is extrapolated.

The inverse lookup returns VGS for a wanted gm/ID at a given L, VDS and VSB. gm/ID is read at every grid VGS from 0.05 V up, the peak is found, and the VGS is interpolated on the falling branch from the peak to 1.32 V. Points below 0.05 V are left out, because the off-state leakage can put a false peak there. A gm/ID above the peak or below the value at 1.32 V fails with the reachable range.

The tables are drawn at a width of 5 um. At L = 0.5 um and a fixed VGS of 0.45 V a 0.5 um wide NMOS carries 27 % less current per micrometre than the table gives, but at the same gm/ID its ID/W stays within 6 % of the table, and so do widths of 0.15 um and 2 um (runs/tables.md). A width taken from ID/W at a wanted gm/ID is therefore much closer than one taken at a fixed VGS.

Command line
------------

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``kaypixelsizer sweep [--device D] [--corner P.T] [--jobs N] [--kit K] [--out DIR]``
     - makes the tables; the defaults are both devices, all nine corners, one job per core, ihp-sg13g2 under PDK_ROOT (/opt/pdk if unset) and build/tables
   * - ``kaypixelsizer lookup D P.T FIGURE L=.. VGS=.. VDS=.. VSB=.. [--tables DIR]``
     - prints one interpolated figure
   * - ``kaypixelsizer lookup D P.T VGS L=.. VDS=.. VSB=.. gm/ID=.. [--tables DIR]``
     - prints the VGS that gives the wanted gm/ID

For example, ``bin/kaypixelsizer lookup sg13_lv_nmos tt.27 VGS L=0.5 VDS=0.6 VSB=0.4 gm/ID=15`` prints 0.385784. A failed command prints its message on standard error and exits with 1, and a call without a known command prints the usage and exits with 2.

The committed file tests/cases/sg13_lv_nmos.tt.27.slice.tsv holds 112 rows of the tt 27 °C NMOS table, and the tests compare it with the fresh table. ``make slice`` rewrites it from the current table, so it is run only when the table is meant to change.
