# every layout and netlist from source, merged per block
PYTHON_EXE ?= python3
CARGO ?= cargo
BIN := target/release/amitilekit
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
cell_list = $(shell $(BIN) list --block $(1))

.PHONY: all blocks floorplan-image check-centroid check-guard-ring check-inductor check-coupling check-capacitors check-vco-post vco-units test signoff bench-build clean

all: $(BIN)
	@$(MAKE) --no-print-directory blocks

$(BIN): $(SOURCES)
	$(CARGO) build --release --locked

build/gds/%.gds build/spice/%.spice: $(BIN) cells.toml
	$(BIN) build $*

blocks: build/gds/vco.gds build/gds/ota.gds build/gds/vco_floorplan.gds

# the vco tank with every part placed around it, and the wire table of its drawn feeds
build/gds/vco_floorplan.gds build/vco_floorplan/wires.csv: $(BIN) cells.toml
	$(BIN) floorplan

# the picture in the vco document; not part of all, run it when the floorplan changes
floorplan-image: build/gds/vco_floorplan.gds
	$(PYTHON_EXE) scripts/render_floorplan.py build/gds/vco_floorplan.gds doc/vco_floorplan.png

# neither top cell is laid out yet, so each block's GDS holds its cells side by side
build/gds/vco.gds: $(foreach c,$(call cell_list,vco),build/gds/$(c).gds) scripts/merge_gds.py
	$(PYTHON_EXE) scripts/merge_gds.py $@ $(filter %.gds,$^)

build/gds/ota.gds: $(foreach c,$(call cell_list,ota),build/gds/$(c).gds) scripts/merge_gds.py
	$(PYTHON_EXE) scripts/merge_gds.py $@ $(filter %.gds,$^)

check-centroid: all
	$(BIN) check centroid --all build/gds

check-guard-ring: all
	$(BIN) check guard-ring --all build/gds

check-inductor: all
	$(PYTHON_EXE) -m unittest discover -s scripts -p 'test_inductor_ac.py'
	$(PYTHON_EXE) -m unittest discover -s scripts -p 'test_loop_capacitance.py'
	$(PYTHON_EXE) -m unittest discover -s scripts -p 'test_wire_pair.py'
	$(PYTHON_EXE) scripts/inductor_ac.py benches/inductor_ac.sp build/inductor_ac
	$(PYTHON_EXE) scripts/wire_pair.py build/wire_pair
	$(PYTHON_EXE) scripts/loop_capacitance.py build/loop_capacitance $(shell $(BIN) list --primitive inductor_loop)

# couplings between the tank's loops as drawn, a study outside signoff
check-coupling: all
	$(PYTHON_EXE) -m unittest discover -s scripts -p 'test_loop_coupling.py'
	$(PYTHON_EXE) scripts/loop_coupling.py build/gds/vco_tank.gds build/spice/vco_tank.spice benches/study_coupling.sp build/coupling

check-capacitors: all
	$(PYTHON_EXE) -m unittest discover -s scripts -p 'test_switched_capacitor_ac.py'
	$(PYTHON_EXE) scripts/switched_capacitor_ac.py build/switched_capacitor_ac $(shell $(BIN) list --primitive switched_capacitor)

check-vco-post:
	$(PYTHON_EXE) -m unittest discover -s scripts -p 'test_vco_*.py'
	$(PYTHON_EXE) -m unittest discover -s scripts -p 'test_feed_study.py'
	$(PYTHON_EXE) -m unittest discover -s scripts -p 'test_tank_candidates.py'

# capacitance of the vco schematic's switched and tuned parts at tt, for the datasheet
NGSPICE_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
vco-units:
	mkdir -p build/vco_units
	{ echo "* vco units at tt"; \
	  echo ".lib $(NGSPICE_KIT)/models/cornerMOSlv.lib mos_tt"; \
	  echo ".lib $(NGSPICE_KIT)/models/cornerRES.lib res_typ"; \
	  echo ".lib $(NGSPICE_KIT)/models/cornerCAP.lib cap_typ"; \
	  echo ".param vdd=1.2"; \
	  echo ".include ../../sch/vco.spice"; \
	  echo ".control"; \
	  echo "pre_osdi $(NGSPICE_KIT)/osdi/psp103.osdi"; \
	  echo "pre_osdi $(NGSPICE_KIT)/osdi/r3_cmc.osdi"; \
	  echo ".endc"; \
	  tail -n +2 benches/vco_units.sp; } > build/vco_units/run.sp
	cd build/vco_units && ngspice -b run.sp > run.out 2>&1
	grep -E '^[a-z_]+ = ' build/vco_units/run.out

signoff: all
	signoff run signoff/vco.toml
	signoff run signoff/ota.toml

test:
	$(CARGO) test --release --locked
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory check-centroid
	$(MAKE) --no-print-directory check-guard-ring
	$(MAKE) --no-print-directory check-inductor
	$(MAKE) --no-print-directory check-coupling
	$(MAKE) --no-print-directory check-capacitors
	$(MAKE) --no-print-directory check-vco-post
	signoff run signoff/vco.toml
	signoff run signoff/ota.toml
	@echo "signoff/pending:"
	@cat signoff/pending

bench-build: $(BIN)
	$(PYTHON_EXE) scripts/bench_build.py

clean:
	rm -rf build
