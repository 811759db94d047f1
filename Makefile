# clear-frame: build, tests and sign-off.
#
#   make rtl       the sequencer, compiled for ngspice's d_cosim (Icarus): build/rtl/sequencer.vvp
#   make unit      short tests of the project's own measurements (benches/measure.py, post.py, noise.py)
#   make frames    the main bench: the whole channel at typical (signoff sim ... frames --corner tt)
#   make headroom  the README's headroom table: benches/headroom.sp at ss_cold on the schematic (it reads
#                  device currents by instance name, which extraction renumbers)
#   make layout    the drawn blocks: each layout/CELL.tcl run in Magic (the kit's device generators) into
#                  build/layout/CELL.gds; no GDS is committed
#   make layout-png  a PNG of each drawn block in doc/ (KLayout, tools/layout_png.py), committed
#   make bank-mismatch  bank_hold with 20 mismatch samples at tt on the extracted bank (outside CI);
#                  its record, notes/bank_mismatch.txt, is committed with the run that made it
#   make signoff   signoff run on every configuration in signoff/ (the sign-off; minutes)
#   make test      all of it, as CI runs it: unit tests, then sign-off, the pending list and the
#                  frames each bench simulated
#
# signoff is the machine's sign-off command (signoff help); only a last line of SIGNOFF PASS is
# signed off.

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/*.tcl)
GDS := $(patsubst layout/%.tcl,build/layout/%.gds,$(LAYOUTS))
PNGS := $(patsubst layout/%.tcl,doc/%.png,$(LAYOUTS))

.PHONY: all rtl unit frames headroom layout layout-png bank-mismatch signoff test clean

all: rtl layout

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $(RTL)

# Each script is run from build/layout/ and writes CELL.gds there; a Magic error fails the target.
layout: $(GDS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: $@ was not written"; exit 1; }

layout-png: $(PNGS)

doc/%.png: build/layout/%.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@

unit:
	$(PYTHON) tests/run.py

frames: rtl
	signoff sim signoff/clear_frame.toml frames --corner tt

headroom:
	signoff sim signoff/clear_frame.toml headroom --corner ss_cold --schematic

bank-mismatch: layout
	@{ echo "# make bank-mismatch at $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"; \
	  signoff sim signoff/sample_bank.toml bank_hold --corner tt --samples 20 2>&1; } > notes/bank_mismatch.txt; \
	  status=$$?; cat notes/bank_mismatch.txt; exit $$status

# Every configuration is run whole; a failing one fails the target after all have run.
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== frames simulated"; $(PYTHON) tools/frames_simulated.py build/signoff || status=1; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
