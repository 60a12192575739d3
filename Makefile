export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
SPEC := design/pixel_amp.spec
SIZES := design/pixel_amp.sizes
SIZER := bin/kaypixelsizer sizer/size.tcl sizer/hold.tcl sizer/spec.tcl sizer/table.tcl sizer/spice.tcl sizer/sweep.tcl
SAMPLES ?= 300
CORNER ?= tt
PORTS := IN OUT1 OUT2 PHI_RST_N PHI_C1_N PHI_C2 VRST VRST2 VCASP VCASN VTIM VB1 VB2 IN2 VDD VSS
JOBS ?= $(shell nproc)

TESTBENCHES := $(foreach bench,selfbias ac charge noise supply spread,build/testbenches/tb_$(bench).spice)
CELLS := xschem/pixel_amp.sch xschem/pixel_amp.sym xschem/pixel_bias.sch xschem/pixel_bias.sym

DEVICES := sg13_lv_nmos sg13_lv_pmos
CORNERS := tt.-40 tt.27 tt.125 ss.-40 ss.27 ss.125 ff.-40 ff.27 ff.125
TABLES := $(foreach device,$(DEVICES),$(foreach corner,$(CORNERS),build/tables/$(device).$(corner).tsv))
SLICE := tests/cases/sg13_lv_nmos.tt.27.slice.tsv

.PHONY: all setup tables slice score sizes predict leakage netlist testbenches layout signoff mc study unit test clean pending failed

all: setup .WAIT tables signoff

# commands and their packages
DEBIAN_TOOLS := tclsh:tcl patch:patch awk:mawk
MACHINE_TOOLS := ngspice xschem magic netgen klayout signoff

# the simulators, the kit and signoff come with the machine, so a missing one stops
# the build instead of being installed
setup:
	@missing=; \
	for pair in $(DEBIAN_TOOLS); do \
	  command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	  install="apt-get update && apt-get install -y$$missing"; \
	  if ! command -v apt-get >/dev/null; then \
	    echo "setup: missing Debian packages$$missing, and this machine has no apt-get"; exit 1; \
	  elif [ "$$(id -u)" = 0 ]; then as=; \
	  elif command -v sudo >/dev/null && sudo -n true 2>/dev/null; then as="sudo -n"; \
	  else echo "setup: missing$$missing, as root run: $$install"; exit 1; fi; \
	  echo "setup: installing$$missing"; \
	  $$as env DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	  $$as env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends$$missing >/dev/null || \
	    { echo "setup: apt-get failed, as root run: $$install"; exit 1; }; \
	  for pair in $(DEBIAN_TOOLS); do \
	    command -v $${pair%%:*} >/dev/null || { echo "setup: apt-get ran but $${pair%%:*} is still not on PATH"; exit 1; }; \
	  done; \
	fi; \
	echo 'package require Tcl 8.6; package require tcltest' | tclsh >/dev/null 2>&1 || \
	  { echo "setup: tclsh is not Tcl 8.6 with tcltest (Debian package tcl8.6)"; exit 1; }; \
	lacking=; \
	for tool in $(MACHINE_TOOLS); do command -v $$tool >/dev/null || lacking="$$lacking $$tool"; done; \
	test -d $(PDK_ROOT)/$(PDK) || lacking="$$lacking $(PDK_ROOT)/$(PDK)"; \
	if [ -n "$$lacking" ]; then \
	  echo "setup: the machine does not provide$$lacking, which apt cannot install"; exit 1; \
	fi

tables: $(TABLES)

$(TABLES) &: bin/kaypixelsizer sizer/sweep.tcl sizer/spice.tcl
	bin/kaypixelsizer sweep --jobs $(JOBS)

# rewrites the committed slice that the tests compare with a fresh table, so run it
# only when the table is meant to change
slice: build/tables/sg13_lv_nmos.tt.27.tsv
	{ echo '# slice of $<, written by make slice'; \
	  awk -F'\t' '(/^#/ && !/^# crc32:/) || $$1 == "L" || (($$1 == 0.5 || $$1 == 0.75) && ($$3 == 0.05 || $$3 == 0.6) && \
	    ($$4 == 0 || $$4 == 0.4) && int($$2 * 100 + 0.5) % 10 == 0)' $<; } > $(SLICE)

# the lookup against single-device ngspice runs at 240 points of a fixed seed (SEED=N to change)
SEED ?= 7919
score: tables
	bin/kaypixelsizer score --seed $(SEED) --run build/score

# the committed sizes file is written by the sizer; signoff's rebuilt check compares it
# with this fresh copy, so a change of spec, sizer or tables that is not committed fails
sizes: build/pixel_amp.sizes

build/pixel_amp.sizes: $(SPEC) $(SIZER) $(TABLES)
	mkdir -p build
	bin/kaypixelsizer size $(SPEC) --out $@ > build/pixel_amp.size.txt
	cat build/pixel_amp.size.txt

predict: tables build/pixel_amp.spice
	bin/kaypixelsizer predict $(SIZES)

# the sizer's gate and off currents against single devices as extraction writes them
leakage: tables
	bin/kaypixelsizer leakage $(SIZES)

netlist: build/pixel_amp.spice

build/pixel_amp.spice: xschem/pixel_amp.sch xschem/xschemrc $(SIZES) sizer/sizes.tcl
	mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N pixel_amp.spice.tmp xschem/pixel_amp.sch
	! grep -q '?' build/pixel_amp.spice.tmp
	grep -qx '.subckt pixel_amp $(PORTS)' build/pixel_amp.spice.tmp
	mv build/pixel_amp.spice.tmp build/pixel_amp.spice

# a testbench is a top level, so top_is_subckt stays unset. The checks reject an
# unresolved attribute (?), a missing symbol, an unconnected pin (netN), and a deck
# without its control section or .end
testbenches: $(TESTBENCHES) build/testbenches/.spiceinit

build/testbenches/tb_%.spice: xschem/tb_%.sch $(CELLS) xschem/xschemrc $(SIZES) sizer/sizes.tcl
	mkdir -p build/testbenches $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o build/testbenches -N tb_$*.spice.tmp $<
	! grep -n '?' $@.tmp
	! grep -n 'IS MISSING' $@.tmp
	! grep -nEw 'net[0-9]+' $@.tmp
	grep -qx '\.control' $@.tmp
	grep -qx '\.endc' $@.tmp
	test "$$(tail -n 1 $@.tmp)" = .end
	mv $@.tmp $@

# ngspice reads the .spiceinit of the folder it runs in, which sets one thread and loads PSP
build/testbenches/.spiceinit: sizer/sweep.tcl sizer/spice.tcl
	mkdir -p build/testbenches
	echo 'source sizer/sweep.tcl; puts -nonewline [sweep::spiceinit $(PDK)]' | tclsh > $@

layout: build/gds/pixel_amp.gds

build/gds/pixel_amp.gds: layout/pixel_amp.tcl $(SIZES) sizer/sizes.tcl
	mkdir -p build/gds build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pixel_amp.tcl </dev/null

signoff: build/pixel_amp.spice build/gds/pixel_amp.gds build/pixel_amp.sizes
	signoff run signoff/pixel_amp.toml

# more mismatch samples of the saturation and gain rows than CI runs, on the extracted
# netlist at one corner; signoff sim fails while a row is missed, so the summary still runs
mc: build/pixel_amp.spice build/gds/pixel_amp.gds
	status=0; \
	signoff sim signoff/pixel_amp.toml selfbias --samples $(SAMPLES) --corner $(CORNER) || status=1; \
	signoff sim signoff/pixel_amp.toml ac --samples $(SAMPLES) --corner $(CORNER) || status=1; \
	tclsh benches/mc_summary.tcl $(SAMPLES) $(CORNER) || status=1; \
	exit $$status

# the selfbias study: the designed balance swept on the extracted cell at the locked
# corners, written to runs/selfbias_study.tsv and plotted in doc/selfbias_tradeoff.svg
study: tables build/pixel_amp.spice build/gds/pixel_amp.gds
	tclsh benches/study.tcl

unit: tables build/pixel_amp.spice testbenches
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the items of the last signoff report that did not pass, one line each
failed:
	@tclsh signoff/failed.tcl build/signoff/pixel_amp/report.json

# every step runs, the pending list and the report's items not passed are printed last,
# and any failure fails the target
test: setup .WAIT clean
	status=0; \
	$(MAKE) unit || status=1; \
	$(MAKE) testbenches || status=1; \
	$(MAKE) predict || status=1; \
	$(MAKE) leakage || status=1; \
	$(MAKE) signoff || status=1; \
	$(MAKE) pending; \
	$(MAKE) failed || status=1; \
	exit $$status

clean:
	rm -rf build
