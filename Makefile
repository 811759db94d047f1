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

layout: $(GDS) build/layout/clear_frame.lef

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: $@ was not written"; exit 1; }

# the macro reads its blocks' GDS and writes its LEF beside its own
build/layout/clear_frame.gds: $(filter-out build/layout/clear_frame.gds,$(GDS))
build/layout/clear_frame.lef: build/layout/clear_frame.gds
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

layout-png: $(PNGS)

doc/%.png: build/layout/%.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@

# sweeps outside CI
CROSSING_BENCHES := ctia_loop eclipse_trip readgain buffer_loop bufdc frames model overload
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
	status=0; signoff sim sweeps/mismatch.toml linearity kstep_mid --corner tt --samples 30 -j $(SWEEP_JOBS) \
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

# datasheet curves
DATASHEET_BENCHES := linearity read overload wake noise
PLOT_PYTHON ?= /usr/bin/python3

datasheet-plots: rtl layout
	@$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || { apt-get install -y --no-install-recommends python3-matplotlib \
	  || { apt-get update && apt-get install -y --no-install-recommends python3-matplotlib; }; }
	@$(PLOT_PYTHON) -c 'import matplotlib' || { echo "datasheet-plots: $(PLOT_PYTHON) has no matplotlib"; exit 1; }
	@commit=$$(git rev-parse --short HEAD) || exit 1; [ -z "$$(git status --porcelain)" ] || commit=$$commit+changes; \
	command="signoff sim sweeps/datasheet.toml $(DATASHEET_BENCHES) --corner tt -j $(SWEEP_JOBS) --out build/datasheet"; \
	echo "$$command (at $$commit)"; \
	nice -n 19 $$command || { echo "datasheet-plots: the run failed; nothing drawn"; exit 1; }; \
	printf 'commit %s\ncommand %s\n' "$$commit" "$$command" > build/datasheet/stamp
	$(PLOT_PYTHON) tools/datasheet_plots.py build/datasheet doc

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
	echo "== runs, frames and accepted time points"; $(PYTHON) tools/frames_simulated.py build/signoff || status=1; \
	echo "== the sign-off runs took $$(( ($$(date +%s) - start + 59) / 60 )) minutes side by side"; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
