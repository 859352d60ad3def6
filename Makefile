# argon-tone: trimmed CCCII+ bandpass for the 1.154 MHz pilot tone, IHP SG13G2

CONFIG ?= signoff/argon_tone.toml
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: main test unit layout layout-plot plots signoff sim cases pending crossings

# The part as it is used, at typical: the production trim, then the tone's gain and the supply current.
# The three benches run side by side; their logs are in build/main.
MAIN_BENCHES := trim tone idle

main: layout
	@mkdir -p build/main
	@for bench in $(MAIN_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --at vdd=2.5 -j 1 --out build/main/$$bench \
	    > build/main/$$bench.log 2>&1 & \
	done; wait
	@for bench in $(MAIN_BENCHES); do \
	  grep "^$$bench tt" build/main/$$bench.log || { tail -5 build/main/$$bench.log; exit 1; }; \
	done

# Python tests, every configuration through signoff, then the open items
test: model unit layout ctrl-rebuilt signoff pending

unit:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# The drawn core, by Magic in batch: build/layout/cccii.gds
# Magic exits 0 after a Tcl error, so the script's last line is looked for in its log.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	rm -f build/layout/cccii.gds
	cd build/layout && $(MAGIC) ../../layout/cccii.tcl > cccii.log 2>&1
	@grep "^cccii:" build/layout/cccii.log || (tail -5 build/layout/cccii.log; rm -f build/layout/cccii.gds; exit 1)

# The datasheet's curves, from the last `signoff run signoff/argon_tone.toml`
plots:
	python3 -m pip install -q matplotlib numpy
	python3 doc/plots/make_plots.py build/signoff/argon_tone/spec

# The layout's picture for the datasheet
layout-plot: layout
	klayout -zz -r doc/plots/layout_plot.py -rd gds=build/layout/cccii.gds -rd png=doc/plots/cccii_layout.png

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Each block's shortest bench at the crossing corners, outside CI, four at a time: build/crossings/*.log
CROSSING_CORNERS := ss_hot ff_cold ff_wcs ss_bcs
CROSSING_BENCHES := references dac cccii buffer levels

crossings: layout
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | xargs -P 4 -L 1 sh -c \
	  'signoff sim crossings/argon_tone.toml $$0 --corner $$1 --samples 0 -j 1 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@grep -h "^row\|^[a-z]* [a-z_]*: " build/crossings/*.log

# One bench at one corner while designing, without the mismatch samples: make sim BENCH=tone CORNER=slow_cold
sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j 1 --out build/sim/$(BENCH)_$(CORNER)

cases:
	python3 tests/cases/make_cases.py

# Control logic: ip/ctrl.spice from rtl/ctrl.sv, and a fresh copy for the rebuilt check
.PHONY: ctrl ctrl-rebuilt

ctrl:
	python3 rtl/ctrl_netlist.py ip/ctrl.spice

ctrl-rebuilt:
	python3 rtl/ctrl_netlist.py build/ctrl/rebuilt/ctrl.spice

# The Verilog-A model, compiled by OpenVAF: build/model/argon_tone.osdi
.PHONY: model maps
model:
	mkdir -p build/model
	openvaf model/argon_tone.va -o build/model/argon_tone.osdi

# The model's f0 against every code at each corner and at -40, 27 and 95 C, and the production trim over
# those maps, from the model bench at each corner: doc/maps.csv, doc/maps_trim.csv and doc/maps_f0.png
MAP_CORNERS := tt slow_cold fast_hot

maps: model layout
	for corner in $(MAP_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out build/model_runs/model_$$corner || exit 1; \
	done
	python3 -m pip install -q matplotlib numpy
	python3 -m argontone.model_maps build/model_runs
