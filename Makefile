CELLS := bias ota cmfb dac ffsum ladder strongarm clkgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3
RTL := $(wildcard rtl/*.sv)

SIGNOFF := signoff sim signoff/corvel.toml

.PHONY: all netlists rtl test typ speed quantizer-sweep mc mc-psrr mc-quantizer mc-dc mc-record clean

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

# the 41-step trip-point sweep that the bisection bench was checked against, about eight times longer
quantizer-sweep: all
	$(SIGNOFF) quantizer_sweep --corner tt,ss,ff -j 2 --out build/quantizer_sweep

# mismatch records too long for CI, written to doc/mismatch.md with their misses
MC_JOBS ?= $(shell nproc)
MC_PSRR_SAMPLES ?= 30
MC_QUANTIZER_SAMPLES ?= 24
MC_DC_SAMPLES ?= 10
MC_DC_AT ?=

# a part that fails still leaves its log and exit status, which the record reports
define mc_part
	@rm -rf build/mc/$(1) && mkdir -p build/mc/$(1)
	echo 'signoff sim $(2) -j $(MC_JOBS) --out build/mc/$(1)/sim' >build/mc/$(1)/command
	signoff sim $(2) -j $(MC_JOBS) --out build/mc/$(1)/sim >build/mc/$(1)/sim.log 2>&1; echo $$? >build/mc/$(1)/exit
endef

mc: mc-psrr mc-quantizer mc-dc
	$(MAKE) mc-record

mc-psrr: all
	$(call mc_part,psrr,signoff/corvel.toml psrr --samples $(MC_PSRR_SAMPLES))

mc-quantizer: all
	$(call mc_part,quantizer,signoff/corvel.toml quantizer --samples $(MC_QUANTIZER_SAMPLES))

mc-dc: all
	$(call mc_part,dc,mc/corvel_mc.toml dc --corner tt --at dc_input=0.5 --samples $(MC_DC_SAMPLES) $(MC_DC_AT))

mc-record:
	$(PYTHON) scripts/mismatch_record.py build/mc doc/mismatch.md

clean:
	rm -rf build
