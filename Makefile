RTL := rtl/sherot_logic.sv rtl/sherot_cosim.sv
LOGIC_LIB := build/logic/sherot_cosim.so
IQ_RTL := rtl/sherot_logic.sv rtl/sherot_iq_cosim.sv
IQ_LOGIC_LIB := build/logic_iq/sherot_iq_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
PYTHON := PYTHONPATH=python python3
PYTHON_EXE ?= python3
LEAVES := sherot_core sherot_bias sherot_lsb sherot_load sherot_latch sherot_driver sherot_clkbuf
GDS := $(LEAVES:%=build/gds/%.gds) build/gds/sherot_channel.gds build/gds/sherot_macro.gds build/gds/sherot_iq_macro.gds
MACROS := sherot_macro sherot_iq_macro

MODEL := build/model/Vsherot_model_bench
MODEL_SOURCES := model/sherot_model_bench.sv model/sherot_model.sv rtl/sherot_logic.sv

all: logic layout model

logic: $(LOGIC_LIB) $(IQ_LOGIC_LIB)

# Each library is built in a folder of its own, its top module named as the file. vlnggen names
# its library after a .v source only, so a .sv build comes out as .so and is renamed. ngspice
# exits 0 even when verilator fails, and the missing file then stops the mv.
VLNGGEN = rm -rf $(@D) && mkdir -p $(@D) && \
	cd $(@D) && ngspice vlnggen -- -Wall --top-module $(basename $(@F)) $(abspath $^) < /dev/null && \
	cd $(CURDIR) && mv $(@D)/.so $@
$(LOGIC_LIB): $(RTL)
	$(VLNGGEN)

# the pair's two logic blocks in one library
$(IQ_LOGIC_LIB): $(IQ_RTL)
	$(VLNGGEN)

model: $(MODEL)

# the model bench runs this binary twelve times for each die
$(MODEL): $(MODEL_SOURCES)
	rm -rf build/model
	mkdir -p build/model
	verilator --binary --timing -O3 -Wno-fatal -Wno-ZERODLY --top-module sherot_model_bench \
		--Mdir build/model $(MODEL_SOURCES) > /dev/null

# the leaves alone, which the converter's configuration reads
leaves: $(LEAVES:%=build/gds/%.gds)

layout: $(GDS) $(MACROS:%=build/lef/%.lef) $(MACROS:%=build/lvs/%.spice)

# a macro's abstract view for an integrator's place and route, written by Magic from the GDS
build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p build/lef
	GDS=$< CELL=$* LEF=$@ magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl > build/lef/$*.log
	test -s $@

# A macro's LVS netlist is its schematic less the estimated wire loads (cw_* and the xwires instances of
# spice/sherot_analog_wires.spice), which the layout draws and which LVS would take for devices.
MACRO_SPICE := sherot_macro sherot_analog sherot_channel sherot_retiming $(LEAVES)
IQ_MACRO_SPICE := sherot_iq_macro sherot_iq sherot_channel sherot_retiming $(LEAVES)
build/lvs/sherot_macro.spice: $(MACRO_SPICE:%=spice/%.spice)
build/lvs/sherot_iq_macro.spice: $(IQ_MACRO_SPICE:%=spice/%.spice)
build/lvs/%.spice:
	mkdir -p build/lvs
	grep -hv '^cw_\|^xwires' $^ > $@

# the PCell library writes and deletes files in TMPDIR, so each run gets its own
DRAW = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) $< $@; status=$$?; rm -rf $$tmp; exit $$status
build/gds/%.gds: layout/%.py layout/draw.py
	$(DRAW)

# the placing scripts read their cells' GDS
build/gds/sherot_channel.gds: build/gds/sherot_core.gds build/gds/sherot_lsb.gds build/gds/sherot_latch.gds \
		build/gds/sherot_driver.gds build/gds/sherot_clkbuf.gds
build/gds/sherot_macro.gds: build/gds/sherot_channel.gds build/gds/sherot_bias.gds build/gds/sherot_load.gds

# the pair's macro is drawn by layout/sherot_iq.py, which also prints its channels' finger centroids
build/gds/sherot_iq_macro.gds: layout/sherot_iq.py layout/draw.py build/gds/sherot_channel.gds build/gds/sherot_bias.gds \
		build/gds/sherot_load.gds
	$(DRAW)

# pictures of the drawn core and of every drawn leaf
PICTURE = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/plot.py $(filter %.gds,$^) $@; status=$$?; rm -rf $$tmp; exit $$status
doc/sherot_core.png: layout/plot.py build/gds/sherot_core.gds
	$(PICTURE)
doc/sherot_leaves.png: layout/plot.py build/gds/sherot_core.gds build/gds/sherot_load.gds build/gds/sherot_bias.gds \
		build/gds/sherot_clkbuf.gds build/gds/sherot_lsb.gds build/gds/sherot_latch.gds build/gds/sherot_driver.gds
	$(PICTURE)
doc/sherot_macro.png: layout/plot.py build/gds/sherot_macro.gds
	$(PICTURE)
doc/sherot_iq_macro.png: layout/plot.py build/gds/sherot_iq_macro.gds
	$(PICTURE)
pictures: doc/sherot_core.png doc/sherot_leaves.png doc/sherot_macro.png doc/sherot_iq_macro.png

bench/convert_codes.inc: python/sherot/stimulus.py
	$(PYTHON) -m sherot.stimulus > $@

bench/convert_acc_codes.inc: python/sherot/stimulus.py
	$(PYTHON) -m sherot.stimulus convert_acc > $@

bench/convert_iq_codes.inc: python/sherot/stimulus.py
	$(PYTHON) -m sherot.stimulus convert_iq > $@

bench/crosstalk_codes.inc: python/sherot/stimulus.py
	$(PYTHON) -m sherot.stimulus crosstalk > $@

bench/linearity_codes.inc: python/sherot/staircase.py
	$(PYTHON) -m sherot.staircase > $@

# the plot's packages are checked, and installed where missing, before the 8-minute run
convert: logic layout
	python3 -c "import numpy, matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check "numpy>=1.24" matplotlib
	signoff sim signoff/sherot.toml convert --corner tt
	$(PYTHON) -m sherot.plot build/signoff/sherot.sim.convert/spec/convert/tt/samples.txt doc/convert_tt.png

# the routed logic and its figures; in CI the flow bench runs it
flow:
	$(PYTHON) -m sherot.flow

# the datasheet's curves from the records of a signoff run
SPEC ?= build/signoff/sherot/spec
curves:
	$(PYTHON) -m sherot.curves $(SPEC) doc

# the corner crossings, outside CI, run three at a time
crossings: logic layout
	$(PYTHON) -m sherot.crossings

# the converter's and the pair's long single runs leave cores free, so each runs in a lane of its own
# beside the other configurations, which run one after another
LANES := sherot sherot_iq
test: logic layout model
	python3 -m pytest -q
	mkdir -p build/ci && rm -f $(LANES:%=build/ci/%.status)
	status=0; \
	for lane in $(LANES); do \
		( signoff run signoff/$$lane.toml > build/ci/$$lane.log 2>&1; echo $$? > build/ci/$$lane.status ) & \
	done; \
	for config in $(filter-out $(LANES:%=signoff/%.toml),$(CONFIGS)); do signoff run $$config || status=1; done; \
	wait; \
	for lane in $(LANES); do cat build/ci/$$lane.log; [ "$$(cat build/ci/$$lane.status)" = 0 ] || status=1; done; \
	exit $$status

clean:
	rm -rf build

.PHONY: all logic model leaves layout pictures convert flow curves crossings test clean
