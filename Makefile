BLOCKS := startup core erramp buffer ptrt
TESTBENCHES := sumtra_tb
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all schematics netlist testbench packages test signoff vref-temp vbe clean ramps crossings model-record

all: netlist

# The schematics are typed out by these scripts, and committed beside them.
schematics:
	cd scripts/schematic && for sheet in $(BLOCKS) $(TESTBENCHES); do $(PYTHON) $$sheet.py || exit 1; done

netlist: $(NETLISTS)
	$(PYTHON) scripts/check_netlist.py $(NETLISTS)

# xschem needs ~/.xschem, and parallel runs need the undo buffer in memory.
# A block is written as its subcircuit and a testbench as a deck.
build/xschem/%.spice: sch/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd sch && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt $(if $(filter $*,$(TESTBENCHES)),0,1); set undo_type memory' \
	  -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@test -s $@

# The chip-level testbench of sym/sumtra.sym, a deck for ngspice with the kit's .spiceinit
testbench: build/xschem/sumtra_tb.spice
build/xschem/sumtra_tb.spice: sym/sumtra.sym spice/sumtra.spice $(NETLISTS)

# PYTHON PACKAGES
# Only what fails to import is installed, so a machine that has them stays offline.
packages:
	@missing=; for package in $$(cat requirements.txt); do \
	  $(PYTHON) -c "import $$package" 2>/dev/null || missing="$$missing $$package"; \
	done; \
	test -z "$$missing" || $(PYTHON) -m pip install -q $$missing

clean:
	rm -rf build

test: packages netlist layout
	$(PYTHON) -m pytest -q tests

vref-temp: packages netlist
	$(PYTHON) scripts/vref_temp.py

# No row reads the npn figures, so signoff run leaves this bench out.
vbe: netlist
	for corner in tt ss_cold ff_hot; do signoff sim signoff/sumtra.toml vbe --corner $$corner --samples 0 || exit 1; done

signoff: netlist
	signoff run signoff/sumtra.toml

# MODEL RECORD
# The model against the reference at the three corners, the mismatch sigmas
# and the trimmed transistors over 30 samples, and doc/model.rst with its
# plots, typed out from them.
model-record: netlist layout packages
	signoff sim signoff/sumtra.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model
	signoff sim signoff/sumtra.toml mismatch --corner tt --samples 30 -j 3 --out build/mismatch
	signoff sim signoff/sumtra.toml trim --corner tt --samples 30 -j 3 --out build/trim30
	$(PYTHON) scripts/model_report.py $$(git rev-parse --short HEAD)

# SLOW RAMPS AND CROSSINGS
# Too long for CI. Each writes its signoff sim output to build/ for doc/crossings.rst.
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_cold_high ff_hot_low ss_hot_low ff_cold_high tt_wcs tt_bcs ss_cold_bcs ff_hot_wcs
JOBS ?= 6
comma := ,
space := $(empty) $(empty)
CROSSING_BENCHES := vref startup wake seeded amp loop_core loop_buffer loop_ptrt settle psrr

# One log per ramp time, each over the three corners and supplies. A 100 ms ramp
# steps about 40 minutes on one core, so the runs take crossings.toml's patience. startup_time counts from
# the start of the ramp and is missed on every slow ramp, so signoff's exit status is not
# used; a run that stopped gives no value and fails the ramps target.
RAMP_LOGS := build/ramps/startup_10m.log build/ramps/startup_100m.log
ramps: $(RAMP_LOGS)
	grep -h '^startup' $(RAMP_LOGS)
	! grep -l 'gave no value' $(RAMP_LOGS)

build/ramps/startup_%.log: netlist layout
	@mkdir -p build/ramps
	signoff sim crossings/crossings.toml startup --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
	  --at ramp=$* --at vdd=3.0,3.3,3.6 -j $(JOBS) --out build/ramps/startup_$* > $@ 2>&1; \
	  grep -q '^startup ' $@

# One log per bench, so that make -j runs benches side by side (each with -j $(JOBS)).
CROSSING_LOGS := $(CROSSING_BENCHES:%=build/crossings/%.log)
crossings: $(CROSSING_LOGS)
	grep -h "^\($(subst $(space),\|,$(CROSSING_BENCHES))\) " $(CROSSING_LOGS)
	! grep -l 'gave no value' $(CROSSING_LOGS)

build/crossings/%.log: netlist layout
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $* --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 \
	  -j $(JOBS) --out build/crossings/$* > $@ 2>&1

# CORE LAYOUT
# Magic draws the core from layout/core.py; the GDS stays in build/.
.PHONY: layout-core core-picture
layout-core: build/layout/core.gds

# doc/core_layout.png is generated here and committed
core-picture: build/layout/core.gds
	$(PYTHON) layout/core.py --png doc/core_layout.png

build/layout/core.gds: layout/core.py
	$(PYTHON) layout/core.py

# ERROR AMPLIFIER LAYOUT
# signoff/erramp.toml reads the GDS, so the default target builds it too.
.PHONY: layout-erramp

layout-erramp: build/layout/erramp.gds

build/layout/erramp.gds: layout/erramp.py build/xschem/erramp.spice
	$(PYTHON) layout/erramp.py

# doc/erramp_layout.png is generated here and committed
.PHONY: erramp-picture
erramp-picture: build/layout/erramp.gds
	$(PYTHON) layout/erramp.py --png doc/erramp_layout.png

# THE OTHER BLOCKS
# Each script draws build/layout/BLOCK.gds; doc/BLOCK_layout.png is generated
# by the picture target and committed.
DRAWN := ptrt
build/layout/%.gds: layout/%.py layout/draw.py build/xschem/%.spice
	$(PYTHON) layout/$*.py

.PHONY: %-picture
%-picture: build/layout/%.gds
	$(PYTHON) layout/$*.py --png doc/$*_layout.png

# Every drawn block, which the blocks' own configurations and the layout
# keys of signoff/sumtra.toml read.
.PHONY: layout
all: layout
layout: layout-core layout-erramp $(DRAWN:%=build/layout/%.gds)

# DATASHEET CURVES
# Hand runs of curves/curves.toml, one log per bench. scripts/curves.py draws
# the committed doc/*.png from the curves that the runs leave in build/curves/.
.PHONY: curves
CURVE_BENCHES := curve_psrr curve_startup curve_settle curve_ptrt
CURVE_LOGS := $(CURVE_BENCHES:%=build/curves/%.log)

curves: packages $(CURVE_LOGS)
	grep -h '^curve_' $(CURVE_LOGS)
	! grep -l "no line 'name = number'" $(CURVE_LOGS)
	$(PYTHON) scripts/curves.py

# The start-up curve is on the ramp to 3.0 V at every corner, and the PTRT
# curve is drawn at tt alone.
CURVE_AT_curve_startup := --at vdd=3.0
CURVE_CORNERS_curve_ptrt := tt

build/curves/%.log: netlist layout
	@mkdir -p build/curves
	signoff sim curves/curves.toml $* --corner $(or $(CURVE_CORNERS_$*),tt$(comma)ss_cold$(comma)ff_hot) $(CURVE_AT_$*) \
	  --samples 0 -j 2 --out build/curves/$* > $@ 2>&1 || { tail -5 $@; exit 1; }
