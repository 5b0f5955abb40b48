# MINTRA channel

CORNER ?= tt
VDD ?=
TEMP ?=
SEEDS ?= 1 2 3 4 5 6 7 8 9 10
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS = build/layout/mintra_stretcher.gds

corner_args = --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

.PHONY: all netlist rtl layout sim mc noise inl readback loops startup power droop psrr logic test signoff pending crossings core thscan datasheet clean

all: netlist rtl

netlist:
	$(PYTHON) scripts/netlist.py

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -s mintra_sequencer -o build/rtl/mintra_sequencer.vvp rtl/mintra_sequencer.sv

# Check the corner first, so that a wrong one changes nothing
sim noise inl readback loops startup power droop:
	$(PYTHON) scripts/run_bench.py --check-only $(corner_args) $(if $(filter noise,$@),enc,$@)
	$(MAKE) --no-print-directory netlist rtl
	$(PYTHON) scripts/run_bench.py $(corner_args) $(if $(filter noise,$@),enc,$@)

mc:
	$(PYTHON) scripts/run_bench.py --check-only $(corner_args) mc
	$(MAKE) --no-print-directory netlist rtl
	$(PYTHON) scripts/mismatch.py $(corner_args) --seeds $(SEEDS)

logic:
	$(PYTHON) scripts/logic_bench.py build/logic

# Run the short benches at the crossings outside CI and rewrite doc/crossings.rst
crossings: netlist rtl
	$(PYTHON) scripts/crossings.py --jobs $(or $(JOBS),4)

# The stretcher core, drawn by one Magic Tcl script (build/layout/mintra_stretcher.mag and .gds)
layout: $(CORE_GDS)

$(CORE_GDS): layout/mintra_stretcher.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/mintra_stretcher.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: Magic wrote no $@" >&2; exit 1; }
	@grep '^mintra_stretcher:' build/layout/magic.log

# Draw the core, then sign it off: DRC (KLayout and Magic), LVS, extraction and core_droop at every corner
core: netlist layout
	signoff run signoff/mintra_stretcher.toml
	@echo "make core: drew $(CORE_GDS) with layout/mintra_stretcher.tcl (log build/layout/magic.log)," \
	      "then ran signoff run signoff/mintra_stretcher.toml (report build/signoff/mintra_stretcher/report.json)"

# Print the run times and the pending list whatever the verdicts, then return them.
# Runs leave two cores free, so that each run's time stays near its one-thread CPU time.
SIGNOFF_JOBS ?= 6
test: netlist rtl layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/mintra.toml -j $(SIGNOFF_JOBS); verdict=$$?; \
	signoff run signoff/mintra_stretcher.toml; core=$$?; \
	$(PYTHON) scripts/bench_times.py; times=$$?; \
	echo "Pending rows (signoff/pending):"; cat signoff/pending; \
	[ $$verdict -eq 0 ] && [ $$core -eq 0 ] && [ $$times -eq 0 ]

pending:
	@cat signoff/pending

thscan datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 2

clean:
	rm -rf build
