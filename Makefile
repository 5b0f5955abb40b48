# MINTRA channel

CORNER ?= tt
VDD ?=
TEMP ?=
SEEDS ?= 1 2 3 4 5 6 7 8 9 10
PYTHON ?= python3

corner_args = --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

.PHONY: all netlist rtl sim mc noise inl readback loops startup power droop psrr logic test signoff pending crossings core thscan datasheet clean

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

# Print the run times and the pending list whatever the verdict, then return it
test: netlist rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/mintra.toml; verdict=$$?; \
	$(PYTHON) scripts/bench_times.py; times=$$?; \
	echo "Pending rows (signoff/pending):"; cat signoff/pending; \
	[ $$verdict -eq 0 ] && [ $$times -eq 0 ]

pending:
	@cat signoff/pending

core thscan datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 2

clean:
	rm -rf build
