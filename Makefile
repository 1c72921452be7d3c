# Vesra build and checks
PYTHON ?= python3
CELLS := ref_buffer pfd_kikkert cp_steer cp_buffer loop_filter v2i ring band_slice ring_receiver \
         div23 div_out bias_cgm vmon out_buffer
SCHEMATICS := $(wildcard $(CELLS:%=cells/%.sch))
NETLISTS := $(SCHEMATICS:cells/%.sch=build/netlists/%.spice)

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch scripts/netlist.py $(wildcard cells/*.sch) $(wildcard cells/*.sym) $(wildcard xschem/asap7/*.sym)
	$(PYTHON) scripts/netlist.py $<

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/vesra.toml

clean:
	rm -rf build
