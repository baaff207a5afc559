CELLS := bias ota cmfb dacdrv dac ffsum ladder strongarm clkgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3
JOBS ?= $(shell nproc)
RTL := $(wildcard rtl/*.sv)

SIGNOFF := signoff sim signoff/corvel.toml

.PHONY: all netlists rtl test typ speed solver-study layout picture corners corners-record pex pex-record crossed quantizer-sweep mc mc-psrr mc-quantizer mc-dc mc-record clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the file itself is checked
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build $< >build/$*.xschem.log 2>&1 || (cat build/$*.xschem.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $<"; cat build/$*.xschem.log; exit 1)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/dac.gds

build/dac.gds: layout/dac.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac.tcl >build/dac.magic.log 2>&1 || (tail -20 build/dac.magic.log; exit 1)
	@test -s $@ || (echo "magic wrote no layout"; tail -20 build/dac.magic.log; exit 1)

# the layout picture of the readme, committed with this target as its generator
picture: doc/dac_layout.png

doc/dac_layout.png: build/dac.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/dac.gds $@

rtl: build/logic_exchange.spice build/logic_normal.spice

# the logic as two-input gates and flops with an asynchronous set or reset, for the transistor
# runs: one exchange of element 0 with N = 64, and a build with no calibration
LOGIC_exchange := -G ACC_LENGTH=64 -G CAL_ELEMENTS=1
LOGIC_normal := -G CAL_ELEMENTS=0
LOGIC_FLOPS := -cell $$_DFF_?_ x -cell $$_DFF_??0_ x -cell $$_DFF_??1_ x
LOGIC_SYNTH := synth -flatten -top corvel_logic; dfflegalize $(LOGIC_FLOPS); \
	abc -g AND,NAND,OR,NOR,XOR,XNOR; opt_clean; check -assert; stat

# the test plants its generator faults on the kept gate netlist
.PRECIOUS: build/logic_%.json

build/logic_%.json: $(RTL)
	@mkdir -p build
	yosys -l build/logic_$*.yosys.log -p 'read_slang $(LOGIC_$*) --top corvel_logic $(RTL); $(LOGIC_SYNTH); write_json $@' \
		>/dev/null || (tail -20 build/logic_$*.yosys.log; exit 1)

build/logic_%.spice: build/logic_%.json scripts/gate_netlist.py
	$(PYTHON) scripts/gate_netlist.py $< logic_$*_gates >$@.tmp
	mv $@.tmp $@

test: all
	$(PYTHON) -m pytest -q tests

# the main figures at the typical corner, from the transistor runs
typ: all
	$(SIGNOFF) dc sine startup_cal --corner tt --out build/typ

# CPU seconds per simulated cycle of the dc deck at tt over 23 cycles from the supply ramp, beside
# the same window of the deck before the solver and circuit work on its cost (SPEED_REFERENCE),
# which is built from git in its own folder, because machines of this kind differ up to three times
SPEED_REFERENCE ?= 3bbb374
SPEED_WINDOW := --corner tt --at dc_input=0.5 --at settle=4 --at window=16
speed: all
	rm -rf build/speed build/speed_reference
	mkdir -p build/speed_reference
	git archive $(SPEED_REFERENCE) | tar -x -C build/speed_reference
	$(MAKE) -C build/speed_reference all >build/speed_reference.log 2>&1
	(cd build/speed_reference && signoff sim signoff/corvel.toml dc $(SPEED_WINDOW) --out build/speed) >build/speed_reference_sim.log 2>&1 & \
	$(SIGNOFF) dc $(SPEED_WINDOW) --out build/speed >build/speed.log 2>&1; wait
	$(PYTHON) scripts/speed.py $$(ls build/speed/spec/dc/*/run.log | head -n 1) --cycles 23 \
		--reference $$(ls build/speed_reference/build/speed/spec/dc/*/run.log | head -n 1)

# each solver setting of the whole-modulator decks put back to the kit's default in turn, on one
# window of the dc deck at tt; signoff writes the deck from a short run, and the variants run beside it
# (SOLVER_SETTINGS="bypass klu" runs only those)
solver-study: all
	rm -rf build/solver
	-$(SIGNOFF) dc --corner tt --at dc_input=0.5 --at settle=1 --at window=2 --out build/solver >build/solver.log 2>&1
	$(PYTHON) scripts/solver_study.py $$(ls -d build/solver/spec/dc/*/ | head -n 1) --spiceinit build/solver/spice \
		--settle 32 --window 64 --dc-input 0.5 --jobs $(JOBS) --out build/solver/variants \
		$(if $(SOLVER_SETTINGS),--settings $(SOLVER_SETTINGS))

# every bench at every corner as CI runs it, without the lock and the planted faults, and the
# record of its figures; corners-record alone writes the record from another run's spec folder
CORNERS_SPEC ?= build/signoff/corvel/spec
RECORD_COMMIT = $(shell git rev-parse --short HEAD)
EXTRACTED_NOTE := The dac cell is simulated from its extracted layout (capacitance only) in every run of signoff/corvel.toml. The status column reads "on the schematic" as signoff prints it for this configuration of kind models.
corners: all
	-signoff run signoff/corvel.toml --only spec -j $(JOBS)
	$(MAKE) corners-record

corners-record:
	$(PYTHON) scripts/corner_record.py $(CORNERS_SPEC) --title "Corvel at every corner" \
		--command "signoff run signoff/corvel.toml at commit $(RECORD_COMMIT)" --note '$(EXTRACTED_NOTE)' >doc/corners.md

# the drawn DAC core alone, then the benches that load it on its extracted array, and settling
# once more on the schematic for the move that the drawn array makes; pex-record alone writes the
# record from other runs' spec folders
PEX_DAC_SPEC ?= build/signoff/dac/spec
PEX_SPEC ?= build/pex/spec
PEX_SCHEMATIC_SPEC ?= build/pex_schematic/spec
pex: all
	signoff run signoff/dac.toml -j $(JOBS)
	-$(SIGNOFF) settling dc --out build/pex -j $(JOBS)
	-$(SIGNOFF) settling --schematic --out build/pex_schematic -j $(JOBS)
	$(MAKE) pex-record

pex-record:
	(echo "# The DAC core extracted"; echo; \
	 $(PYTHON) scripts/corner_record.py $(PEX_DAC_SPEC) --level 2 --title "The drawn cell alone" \
		--command "signoff run signoff/dac.toml" && echo && \
	 $(PYTHON) scripts/corner_record.py $(PEX_SPEC) --level 2 --title "Benches on the extracted array" \
		--command "signoff run signoff/corvel.toml at commit $(RECORD_COMMIT)" --note '$(EXTRACTED_NOTE)' && echo && \
	 $(PYTHON) scripts/corner_record.py $(PEX_SCHEMATIC_SPEC) --level 2 --title "Settling on the schematic" \
		--command "signoff sim signoff/corvel.toml settling --schematic") >doc/pex.md

# crossed corners inside the specified ranges, outside CI and without the locked limits; the
# run goes on past a missed row, and the table marks every miss
crossed: all
	-signoff run signoff/crossed/corvel.toml --only spec -j 2 --out build/crossed
	$(PYTHON) scripts/crossed_table.py signoff/crossed/corvel.toml build/crossed/spec/values.csv

# the 41-step trip-point sweep that the bisection bench was checked against, about eight times longer
quantizer-sweep: all
	$(SIGNOFF) quantizer_sweep --corner tt,ss,ff -j 2 --out build/quantizer_sweep

# mismatch records too long for CI, written to doc/mismatch.md with their misses
MC_JOBS ?= $(shell nproc)
MC_PSRR_SAMPLES ?= 30
MC_QUANTIZER_SAMPLES ?= 20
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
	$(call mc_part,quantizer,mc/corvel_mc.toml quantizer_mismatch --samples $(MC_QUANTIZER_SAMPLES))

mc-dc: all
	$(call mc_part,dc,mc/corvel_mc.toml dc --corner tt --at dc_input=0.5 --samples $(MC_DC_SAMPLES) $(MC_DC_AT))

mc-record:
	$(PYTHON) scripts/mismatch_record.py build/mc doc/mismatch.md

clean:
	rm -rf build
