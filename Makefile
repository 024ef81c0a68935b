# kocgen: asynchronous cells for IHP SG13G2.
#
#   make library   build the generator and every configured cell (GDS, LEF, reports)
#   make lib       characterise the cells at both corners (build/lib/kocgen_CORNER.lib)
#   make specify   fill the Verilog models' specify delays from the Liberty
#   make kit-driver the delays with a kit inverter in the loop (char/kit_driver.csv)
#   make datasheets write cells/NAME/NAME.md from the Liberty and the last signoff run
#   make block     place and route block/ with ORFS into build/block
#   make block-check the block's gate-level simulation, timing and density (build/block, build/sim)
#   make check     the unit tests, the block, then `signoff run signoff/kocgen.toml`, whole, and
#                  the routing set's drc and lvs
#   make routing   draw the routing set (tests/cases/routing), one kocgen a job
#   make template  write template/sg13g2.tmpl again from the kit
#
# PYTHON_EXE is the Python with the klayout module (the machine's /opt/eda one by default).

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

BUILD  := build
CMAKE_BUILD := $(BUILD)/cmake
VENV   := $(BUILD)/venv

# The cells are `[library] cells` of the sign-off configuration, and nowhere else
CELLS := $(shell python3 char/library.py signoff/kocgen.toml)
ifeq ($(strip $(CELLS)),)
$(error no [library] cells read from signoff/kocgen.toml)
endif
CORNERS := typ_1p20V_25C slow_1p08V_125C
JOBS   ?= $(shell nproc)

KOCGEN := $(CMAKE_BUILD)/kocgen
ROUTING := $(patsubst tests/cases/routing/%.cell,$(BUILD)/routing/done/%,$(wildcard tests/cases/routing/*.cell))

LIBS := $(foreach k,$(CORNERS),$(BUILD)/lib/kocgen_$(k).lib)

.PHONY: library generator cells routing check unit pytest signoff signoff-routing template venv pending clean \
	lib specify kit-driver datasheets datasheets-check block block-check

library: generator cells

generator: $(VENV)/.done
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# Each cell is drawn once a change of its cell file, the template or kocgen asks for it.
cells: generator
	$(MAKE) -j $(JOBS) $(foreach c,$(CELLS),$(BUILD)/done/$(c))

# Stamps, extractions and records are kept: make would delete them as intermediate files
.SECONDARY:

.SECONDEXPANSION:
$(BUILD)/done/%: cells/$$*/$$*.cell $(KOCGEN) template/sg13g2.tmpl
	@mkdir -p $(@D)
	$(KOCGEN) --template template/sg13g2.tmpl --out $(BUILD) $<
	@touch $@

# Characterisation runs on signoff's extraction of each cell, one ngspice a job
lib: cells
	$(MAKE) -j $(JOBS) $(LIBS)

$(BUILD)/extracted/%.spice: $(BUILD)/done/%
	signoff extract signoff/kocgen.toml $* -j 1 --out $(BUILD)/signoff/kocgen.extract.$* > /dev/null

CHARACTERISER := $(addprefix char/,characterise.py cells.py library.py spice.py driver.py arcs.py constraint.py \
	leakage.py kitlib.py libread.py edge.py extracted.py) signoff/kocgen.toml

$(BUILD)/char/%.json: $(BUILD)/extracted/$$(notdir $$*).spice cells/$$(notdir $$*)/char.py $(CHARACTERISER)
	@mkdir -p $(@D)
	python3 -m char.characterise $(notdir $*) $(patsubst %/,%,$(dir $*)) > $(BUILD)/char/$(subst /,.,$*).txt

$(BUILD)/lib/kocgen_%.lib: $$(foreach c,$$(CELLS),$(BUILD)/char/%/$$(c).json) char/liberty.py char/lefread.py
	python3 -m char.liberty $* $(CELLS)

specify: lib
	python3 -m char.specify $(CELLS)

# The kit-inverter study behind the datasheets' "Driving from a kit inverter": one job a cell and
# corner, merged into the committed char/kit_driver.csv
KIT_DRIVER := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(BUILD)/kit_driver/$(k)/$(c).json))

kit-driver: lib
	$(MAKE) -j $(JOBS) $(KIT_DRIVER)
	python3 -m char.kit_driver --merge $(KIT_DRIVER)

$(BUILD)/kit_driver/%.json: $(BUILD)/lib/kocgen_$$(patsubst %/,%,$$(dir $$*)).lib char/kit_driver.py char/driver.py char/arcs.py
	@mkdir -p $(@D)
	python3 -m char.kit_driver --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) > $(BUILD)/kit_driver/$(subst /,.,$*).txt

# Datasheets read the last `signoff run` (build/signoff/kocgen/spec/values.csv). The check writes
# each page into build/datasheets and compares it with the committed one.
datasheets datasheets-check:
	@mkdir -p $(BUILD)/datasheets
	$(foreach c,$(CELLS),python3 tools/datasheet/datasheet.py $(c) $(if $(filter datasheets-check,$@),\
		--out $(BUILD)/datasheets/$(c).md && diff -u cells/$(c)/$(c).md $(BUILD)/datasheets/$(c).md) &&) true

# A case that does not route leaves no layout; signoff's drc and lvs then judge it missing.
routing: generator
	$(MAKE) -j $(JOBS) $(ROUTING)

$(BUILD)/routing/done/%: tests/cases/routing/%.cell $(KOCGEN) template/sg13g2.tmpl
	@mkdir -p $(@D)
	$(KOCGEN) --template template/sg13g2.tmpl --out $(BUILD)/routing $< || echo "routing: $* did not route"
	@touch $@

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

unit: generator
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j $(JOBS)

# The kit cells of the drive bench's builds, extracted by signoff as the library's cells are
KIT_EXTRACTED := $(foreach c,nand2_1 o21ai_1 a21oi_1 inv_1,$(BUILD)/extracted/sg13g2_$(c).spice)

$(BUILD)/extracted/sg13g2_%.spice:
	signoff extract signoff/kocgen.toml sg13g2_$* -j 1 --out $(BUILD)/signoff/kocgen.extract.sg13g2_$* > /dev/null

pytest: venv library routing lib block $(KIT_EXTRACTED)
	$(VENV)/bin/python -m pytest -v -p no:cacheprovider tests/python

# The block: ORFS on the stock platform, every stage once through its do- target, so that a
# redrawn cell or a new Liberty redoes the whole flow and nothing else does
BLOCK_DIR := $(BUILD)/block/results/ihp-sg13g2/arbiter_pipeline/base
BLOCK_SOURCES := block/config.mk block/arbiter_pipeline.v block/arbiter_pipeline.sdc \
	$(foreach c,$(CELLS),views/lef/$(c).lef $(BUILD)/done/$(c)) $(LIBS)
ORFS := $(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath block/config.mk)

block: $(BLOCK_DIR)/6_final.gds

$(BLOCK_DIR)/6_final.gds: $(BLOCK_SOURCES)
	rm -rf $(BUILD)/block
	$(ORFS) do-yosys-canonicalize do-yosys do-1_synth do-floorplan do-place do-cts do-route do-finish do-gds \
		> $(BUILD)/block.txt 2>&1 || { tail -40 $(BUILD)/block.txt; exit 1; }
	@echo "block: $(BLOCK_DIR)/6_final.gds"

block-check: block
	python3 block/sim.py block
	python3 block/timing.py
	python3 block/density.py

signoff: library lib block
	signoff run signoff/kocgen.toml

signoff-routing: routing
	signoff run signoff/routing.toml --only drc,lvs,faults

check: library
	$(MAKE) routing
	$(MAKE) lib
	$(MAKE) block
	$(MAKE) unit
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) datasheets-check
	$(MAKE) signoff-routing

template:
	$(PYTHON_EXE) template/extract.py --pdk-root $(PDK_ROOT) --flow-home $(FLOW_HOME) -o template/sg13g2.tmpl

pending:
	@cat signoff/pending

# Print a variable, e.g. `make -s print-CELLS`
print-%:
	@echo '$($*)'

clean:
	rm -rf $(BUILD)
