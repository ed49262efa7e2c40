BLOCKS := startup core erramp buffer ptrt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all schematics netlist test signoff vref-temp vbe clean

all: netlist

# The schematics are typed out by these scripts, and committed beside them.
schematics:
	cd scripts/schematic && for block in $(BLOCKS); do $(PYTHON) $$block.py || exit 1; done

netlist: $(NETLISTS)
	$(PYTHON) scripts/check_netlist.py $(NETLISTS)

# xschem needs ~/.xschem, and parallel runs need the undo buffer in memory
build/xschem/%.spice: sch/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd sch && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@test -s $@

clean:
	rm -rf build

test: netlist
	$(PYTHON) -m pytest -q tests

vref-temp: netlist
	$(PYTHON) scripts/vref_temp.py

# No row reads the npn figures, so signoff run leaves this bench out.
vbe: netlist
	for corner in tt ss_cold ff_hot; do signoff sim signoff/sumtra.toml vbe --corner $$corner --samples 0 || exit 1; done

signoff: netlist
	signoff run signoff/sumtra.toml

# ERROR AMPLIFIER LAYOUT
# signoff/erramp.toml reads the GDS, so the default target builds it too.
.PHONY: layout-erramp
all: layout-erramp

layout-erramp: build/layout/erramp.gds

build/layout/erramp.gds: layout/erramp.py build/xschem/erramp.spice
	$(PYTHON) layout/erramp.py
