# kaypixelsizer

kaypixelsizer is a gm/ID sizing tool in plain Tcl, proved on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V) by a two-stage self-biased pixel amplifier, `pixel_amp`, and an 8:1 transmission-gate column multiplexer, `column_mux`. Today the repository holds `pixel_amp`, sized by the tool, with its schematic, Magic layout, benches and sign-off configuration, and `bin/kaypixelsizer`, which makes the device tables, looks figures up in them, sizes the amplifier from design/pixel_amp.spec and checks its prediction against ngspice (doc/kaypixelsizer.rst). `column_mux` is not built yet, and signoff/pending lists what is missing or unmet.

## Set-up on a fresh machine

The build runs on Debian 13 with ngspice 45 and the kit's OSDI PSP models, xschem, Magic, Netgen, KLayout, the `signoff` command and the IHP SG13G2 kit under `PDK_ROOT`, all of which the machine provides. After a clone, `make` is the main job and `make test` runs the tests. Both start with `make setup`, which installs the Debian packages that the build uses (tcl, patch and mawk) when one is missing, as root or through sudo without a password. Otherwise it stops with the command to run as root. A missing tool or kit that the machine provides stops it too, by name, because apt does not install them. When nothing is missing, the step is silent and takes a few hundredths of a second.

```
make          # device tables, netlist, layout and a whole signoff run of pixel_amp
make setup   # installs the missing Debian packages, or stops naming what is missing
make tables  # the 18 device tables in build/tables, one ngspice job per core (JOBS=N to change)
make score   # scores the table lookup against single-device ngspice runs at 240 random points
make sizes   # sizes pixel_amp from design/pixel_amp.spec into build/pixel_amp.sizes, printing the report
make predict # the prediction check of design/pixel_amp.sizes against ngspice at the three locked corners
make leakage # the sizer's gate and off currents against single devices as extraction writes them
make mc SAMPLES=200 CORNER=tt  # mismatch samples of the selfbias and ac benches at one corner, and their summary
signoff sim signoff/pixel_amp_study.toml prototype --schematic --samples 0 --at attempt=1,2,3,4  # the selfbias study's prototypes on the paper's cell
make testbenches # netlists the xschem testbenches into build/testbenches, where ngspice runs them
make test    # everything CI runs: clean build, tables, unit tests, testbenches, prediction and leakage checks, signoff, then the pending list and the report's items not passed
```

CI runs `.ci/run`, which installs make when it is missing and calls `make test`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC and LVS with the kit's decks, Magic extraction, and the benches at the locked corners and at the project's own MIM corners on the extracted netlist |
| tclsh 8.6 with tcltest | kaypixelsizer, the benches' deck writers, the measurement code and the unit tests |
| ngspice with the kit's OSDI PSP models | every simulation |
| xschem | schematic netlists, with the kit's xschemrc |
| Magic | layout, with the kit's device generators |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The kit is found under `PDK_ROOT` (default /opt/pdk) as ihp-sg13g2.

## Layout of the repository

| folder | holds |
|---|---|
| design/ | the sizing input and the sizes file it gives, the only place device sizes live |
| xschem/ | the cell's schematic and symbol, the bias frame, a testbench for each bench, and xschemrc |
| layout/ | the Magic script that draws the cell |
| benches/ | the bench deck writers and their shared bias frame |
| bin/ | the kaypixelsizer command |
| sizer/ | Tcl code of kaypixelsizer (sweep, tables, lookup, size, predict, leakage), also used by the benches |
| signoff/ | signoff configuration, the locked limits, the pending list, and failed.tcl, which prints the items of signoff's report that did not pass |
| doc/ | design notes and the design review table |
| runs/ | short reports of timed and study runs, and in runs/paper_cell the paper's cell that the study's prototypes rewrite |
| tests/ | tcltest files, their cases, fixtures and fault patches, and misses.txt, the tests that fail and stay in |

design/pixel_amp.sizes is written by `bin/kaypixelsizer size design/pixel_amp.spec`; after a change of the spec, the sizer or the tables it is rewritten and committed, because signoff's rebuilt check compares it with the copy that CI makes.

The locked limits in signoff/*.limits.toml are copies of the client's lock and are never edited.
