CELLS := bias ota cmfb dac ffsum ladder strongarm clkgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl test typ speed clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the file itself is checked
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build $< >build/$*.xschem.log 2>&1 || (cat build/$*.xschem.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $<"; cat build/$*.xschem.log; exit 1)

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
