RTL := rtl/sherot_logic.sv rtl/sherot_cosim.sv
LOGIC_LIB := build/logic/sherot_cosim.so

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

clean:
	rm -rf build

.PHONY: all logic clean
