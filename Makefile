CELLS := bias ota cmfb dac ffsum ladder strongarm clkgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3
RTL := $(wildcard rtl/*.sv)

SIGNOFF := signoff sim signoff/corvel.toml

.PHONY: all netlists rtl test typ speed crossed clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the file itself is checked
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build $< >build/$*.xschem.log 2>&1 || (cat build/$*.xschem.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $<"; cat build/$*.xschem.log; exit 1)

rtl: build/logic_exchange.vvp build/logic_normal.vvp

# one exchange of element 0 with N = 64 for the transistor run, and a build with no calibration
build/logic_exchange.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ -s corvel_cosim -P corvel_cosim.ACC_LENGTH=64 -P corvel_cosim.CAL_ELEMENTS=1 $(RTL)

build/logic_normal.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ -s corvel_cosim -P corvel_cosim.CAL_ELEMENTS=0 $(RTL)

test: all
	$(PYTHON) -m pytest -q tests

# the main figures at the typical corner, from the transistor runs
typ: all
	$(SIGNOFF) dc sine startup_cal --corner tt --out build/typ

# CPU seconds per simulated cycle of the dc deck at tt, over a short window (settle + window + 3 cycles)
speed: all
	-$(SIGNOFF) dc --corner tt --at dc_input=0.5 --at settle=4 --at window=16 --out build/speed >build/speed.log 2>&1
	$(PYTHON) scripts/speed.py $$(ls build/speed/spec/dc/*/run.log | head -n 1) --cycles 23

# crossed corners inside the specified ranges, outside CI and without the locked limits; the
# run goes on past a missed row, and the table marks every miss
crossed: all
	-signoff run signoff/crossed/corvel.toml --only spec -j 2 --out build/crossed
	$(PYTHON) scripts/crossed_table.py signoff/crossed/corvel.toml build/crossed

clean:
	rm -rf build
