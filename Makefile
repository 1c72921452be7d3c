# Vesra build and checks
PYTHON ?= python3
CELLS := ref_buffer pfd_kikkert cp_steer cp_buffer loop_filter v2i ring band_slice ring_receiver \
         div23 div_out bias_cgm vmon lock_window out_buffer
SCHEMATICS := $(wildcard $(CELLS:%=cells/%.sch))
NETLISTS := $(SCHEMATICS:cells/%.sch=build/netlists/%.spice)
# The layout step on ASAP7: the same cells with every local net's wire load doubled, 0.15 to 0.3 fF
WIRE2 := $(SCHEMATICS:cells/%.sch=build/netlists-wire2/%.spice)
SOURCES := scripts/netlist.py $(wildcard cells/*.sch cells/*.sym cells/gates/*.sch cells/gates/*.sym xschem/asap7/*.sym)

.PHONY: all netlists netlists-wire2 wire-loads crossings test signoff clean

all: netlists

netlists: $(NETLISTS)

netlists-wire2: $(WIRE2)

build/netlists/%.spice: cells/%.sch $(SOURCES)
	$(PYTHON) scripts/netlist.py $<

build/netlists-wire2/%.spice: cells/%.sch $(SOURCES)
	$(PYTHON) scripts/netlist.py --cwire 0.3f --out build/netlists-wire2 $<

# Every bench at every corner on the doubled wire loads; outside CI, results in build/signoff/vesra-wire2
wire-loads: netlists netlists-wire2
	signoff run signoff/vesra.toml -D netlists=netlists-wire2 -D variant=-wire2

# Each block's shortest bench at the four crossings; outside CI, figures into doc/datasheet.md
crossings: netlists
	$(PYTHON) scripts/crossings.py

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/vesra.toml

clean:
	rm -rf build
