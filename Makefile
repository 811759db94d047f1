# clear-frame: build, tests and sign-off.
#
#   make rtl       the sequencer, compiled for ngspice's d_cosim (Icarus): build/rtl/sequencer.vvp
#   make unit      short tests of the project's own measurements (benches/measure.py, post.py, noise.py,
#                  flow/figures.py)
#   make frames    the main bench: the whole channel at typical (signoff sim ... frames --corner tt)
#   make flow      the sequencer through ORFS's stock flow on sky130hd and OpenSTA at the slow and fast
#                  corners (flow/run.sh; about 3 minutes, outputs in build/flow/)
#   make headroom  the README's headroom table: benches/headroom.sp at ss_cold on the schematic (it reads
#                  device currents by instance name, which extraction renumbers)
#   make layout    the drawn blocks: each layout/CELL.tcl run in Magic (the kit's device generators) into
#                  build/layout/CELL.gds; no GDS is committed
#   make layout-png  a PNG of each drawn block in doc/ (KLayout, tools/layout_png.py), committed
#   make bank-mismatch  bank_hold with 20 mismatch samples at tt on the extracted bank (outside CI);
#                  its record, notes/bank_mismatch.txt, is committed with the run that made it
#   make bufdc-mismatch  bufdc with 30 mismatch samples at tt, at 1.71 V (its rows' supply) and 1.8 V
#                  (kstep's), on the extracted followers (outside CI); record notes/bufdc_mismatch.txt
#   make datasheet-plots  the datasheet's main curves, doc/ds_*.png (tools/datasheet_plots.py, committed):
#                  linearity, read, overload, wake and noise at tt (signoff sim, -j 4, into build/datasheet/,
#                  about half an hour of wall time), then drawn with Debian's matplotlib, installed if missing
#   make signoff   signoff run on every configuration in signoff/, side by side (the sign-off; minutes)
#   make crossings the crossings outside CI: each block's shortest bench at four crossings (sweeps/)
#   make mismatch  linearity and kstep with 30 fixed-seed mismatch samples at tt, outside CI (sweeps/)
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

.PHONY: all rtl unit flow frames headroom layout layout-png bank-mismatch bufdc-mismatch crossings mismatch datasheet-plots signoff test clean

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

# Sweeps too long for CI. Each runs signoff sim on its configuration in sweeps/ and writes its record
# in doc/ (tools/sweep_record.py), a miss as plainly as a pass; a missed row fails the target after
# the record is written.
CROSSING_BENCHES := ctia_loop eclipse_trip readgain buffer_loop bufdc frames linearity overload
CROSSINGS := x_ss_cold_low,x_ff_hot_1v71,x_tt_low,x_tt_high
SWEEP_JOBS ?= 4

crossings: rtl layout
	mkdir -p build/sweeps
	status=0; signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(SWEEP_JOBS) \
	  --out build/sweeps/crossings > build/sweeps/crossings.log 2>&1 || status=$$?; \
	cat build/sweeps/crossings.log; \
	$(PYTHON) tools/sweep_record.py "Crossings: each block's shortest bench at four crossings" \
	  build/sweeps/crossings build/sweeps/crossings.log > doc/crossings.md.new && mv doc/crossings.md.new doc/crossings.md || status=1; \
	exit $$status

mismatch: rtl layout
	mkdir -p build/sweeps
	status=0; signoff sim sweeps/mismatch.toml linearity kstep --corner tt --samples 30 -j $(SWEEP_JOBS) \
	  --out build/sweeps/mismatch > build/sweeps/mismatch.log 2>&1 || status=$$?; \
	cat build/sweeps/mismatch.log; \
	$(PYTHON) tools/sweep_record.py "Mismatch: linearity and kstep with 30 fixed-seed samples at tt" \
	  build/sweeps/mismatch build/sweeps/mismatch.log > doc/mismatch.md.new && mv doc/mismatch.md.new doc/mismatch.md || status=1; \
	exit $$status

unit:
	$(PYTHON) tests/run.py

flow:
	bash flow/run.sh

frames: rtl
	signoff sim signoff/clear_frame.toml frames --corner tt

headroom:
	signoff sim signoff/clear_frame.toml headroom --corner ss_cold --schematic

bank-mismatch: layout
	@{ echo "# make bank-mismatch at $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"; \
	  signoff sim signoff/sample_bank.toml bank_hold --corner tt --samples 20 2>&1; } > notes/bank_mismatch.txt; \
	  status=$$?; cat notes/bank_mismatch.txt; exit $$status

bufdc-mismatch: layout
	@{ echo "# make bufdc-mismatch at $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"; \
	  signoff sim signoff/clear_frame.toml bufdc --corner tt --at vdd=1.71,1.8 --samples 30 -j $(SWEEP_JOBS) \
	  --out build/sweeps/bufdc_mismatch 2>&1; } > notes/bufdc_mismatch.txt; \
	  status=$$?; cat notes/bufdc_mismatch.txt; exit $$status

# The datasheet's curves: the benches at tt into build/datasheet/, then tools/datasheet_plots.py draws
# doc/ds_*.png from the data they wrote. build/datasheet/stamp names the commit the benches ran at
# (+changes on a dirty tree) and their command, for each PNG's caption. A failed run draws nothing.
DATASHEET_BENCHES := linearity read overload wake noise
PLOT_PYTHON ?= /usr/bin/python3

datasheet-plots: rtl layout
	@$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || { apt-get install -y --no-install-recommends python3-matplotlib \
	  || { apt-get update && apt-get install -y --no-install-recommends python3-matplotlib; }; }
	@$(PLOT_PYTHON) -c 'import matplotlib' || { echo "datasheet-plots: $(PLOT_PYTHON) has no matplotlib"; exit 1; }
	@commit=$$(git rev-parse --short HEAD) || exit 1; [ -z "$$(git status --porcelain)" ] || commit=$$commit+changes; \
	command="signoff sim signoff/clear_frame.toml $(DATASHEET_BENCHES) --corner tt -j $(SWEEP_JOBS) --out build/datasheet"; \
	echo "$$command (at $$commit)"; \
	nice -n 19 $$command || { echo "datasheet-plots: the run failed; nothing drawn"; exit 1; }; \
	printf 'commit %s\ncommand %s\n' "$$commit" "$$command" > build/datasheet/stamp
	$(PLOT_PYTHON) tools/datasheet_plots.py build/datasheet doc

# Every configuration is run whole, side by side (design review R14); each one's log is printed
# after all have run, and a failing one fails the target.
signoff: rtl layout
	@mkdir -p build/logs; rm -f build/logs/*.rc; start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "== signoff run $$config failed"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== frames simulated"; $(PYTHON) tools/frames_simulated.py build/signoff || status=1; \
	echo "== the sign-off runs took $$(( ($$(date +%s) - start + 59) / 60 )) minutes side by side"; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
