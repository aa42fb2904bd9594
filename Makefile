RTL := rtl/sherot_logic.sv rtl/sherot_cosim.sv
LOGIC_LIB := build/logic/sherot_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON := PYTHONPATH=python python3

all: logic

logic: $(LOGIC_LIB)

# vlnggen names its library after a .v source only, so a .sv build
# comes out as .so and is renamed. ngspice exits 0 even when verilator
# fails, and the missing file then stops the mv.
$(LOGIC_LIB): $(RTL)
	rm -rf build/logic
	mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- -Wall --top-module sherot_cosim $(abspath $(RTL)) < /dev/null
	mv build/logic/.so $@

bench/convert_codes.inc: python/sherot/stimulus.py
	$(PYTHON) -m sherot.stimulus > $@

bench/linearity_codes.inc: python/sherot/staircase.py
	$(PYTHON) -m sherot.staircase > $@

convert: logic
	signoff sim signoff/sherot.toml convert --corner tt
	$(PYTHON) -m sherot.plot build/signoff/sherot.sim.convert/spec/convert/tt/samples.txt doc/convert_tt.png

# the corner crossings, outside CI: about 16 minutes of CPU, run three at a time
crossings: logic
	$(PYTHON) -m sherot.crossings

test: logic
	python3 -m pytest -q
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

.PHONY: all logic convert crossings test clean
