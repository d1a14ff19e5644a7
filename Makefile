PYTHON ?= .venv/bin/python
HDL_PYTHON ?= .venv-hdl21/bin/python
SIGNOFF ?= signoff

# the cells of some families in talshift/cells.py; it needs only the standard library, so python3 reads it
# while .venv is still to be made
cells = $(or $(shell python3 -m talshift.cells $(1)),$(error talshift.cells gives no cells of $(1)))

DRAWN := $(call cells,passive shifter gate)
DESCRIBED := $(call cells,shifter gate)
RENDERED := $(DESCRIBED)
# the abutment arrays of talshift/abutment.py, which needs only the standard library too
ARRAYS := $(or $(shell python3 -m talshift.abutment),$(error talshift.abutment gives no arrays))
SCHEMATICS = $(DESCRIBED:%=build/cells/%.spice)
STICKS = $(DESCRIBED:%=build/doc/cells/%_stick.txt)
PASSIVE := $(call cells,passive)
FRAME = $(PASSIVE:%=build/cells/%.spice) $(PASSIVE:%=build/lef/%.lef) $(PASSIVE:%=build/gds/%.gds) \
	build/doc/template_derivation.rst
LAYOUTS = $(RENDERED:%=build/gds/%.gds) $(RENDERED:%=build/lef/%.lef)
FRAME_SOURCES = talshift/template.py talshift/rules.py talshift/layers.py talshift/render.py talshift/abstract.py \
	talshift/netlist.py talshift/cells.py talshift/__main__.py talshift/floorplan.py talshift/draw.py

.PHONY: all views test unit signoff sweep padring ring-side cell-% stick-%

ARRAY_VIEWS = $(ARRAYS:%=build/gds/%.gds) $(ARRAYS:%=build/cells/%.spice)
RING_SIDE = build/gds/ring_side.gds build/cells/ring_side.spice build/extracted/ring_side.spice
CHARACTERISED := $(DRAWN)
EXTRACTED = $(CHARACTERISED:%=build/extracted/%.spice)
CORNERS = typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C fast_1p32V_3p6V_m40C
MODELLED := $(DESCRIBED)
LIBERTY = $(CORNERS:%=build/lib/talshift_%.lib) $(MODELLED:%=build/verilog/%.v) $(PASSIVE:%=build/verilog/%.v) \
	$(MODELLED:%=build/characterise/%.json) $(PASSIVE:%=build/characterise/%.json)

DATASHEETED := $(DESCRIBED)
COMPARED = $(DATASHEETED:%=build/compare/%.json)
SUPPLIED = $(PASSIVE:%=build/passive/%.json)
DATASHEETS = $(DATASHEETED:%=build/doc/datasheets/%.rst) $(DATASHEETED:%=build/doc/datasheets/%_delay.png) \
	$(PASSIVE:%=build/doc/datasheets/%.rst)
# a cell whose Y is its pad pin drives the bond pad, so it has a pad run
padded = from talshift.cells import CELLS; print(*(cell for cell, record in CELLS.items() if record.pad_pin == "Y"))
PADDED := $(or $(shell python3 -c '$(padded)'),$(error talshift.cells gives no cell whose pad pin is Y))
PADS = $(PADDED:%=build/pad/%.json)
# the corner study takes the lsup cells, the shifters whose Y is the pad pin
swept = from talshift.cells import CELLS; print(*(cell for cell, record in CELLS.items() \
	if record.family == "shifter" and record.pad_pin == "Y"))
SWEPT := $(or $(shell python3 -c '$(swept)'),$(error talshift.cells gives no shifter whose pad pin is Y))
JOBS ?= 2

# the pad ring's top, its synthesis in a run folder of its own, and the flow's results
PADRING_TOP = build/padring/padring.sv
PADRING_RESULTS = build/padring/results/ihp-sg13g2/padring/base
PADRING_SYNTH = $(PADRING_RESULTS)/1_2_yosys.v
PADRING_FINAL = $(PADRING_RESULTS)/6_final.gds
# the analog pad's Liberty from its own ngspice runs, and the kit's sg13g2_io Liberty less that cell
ANALOG_PAD = $(CORNERS:%=build/lib/sg13g2_IOPadAnalog_%.lib)
PADRING_IO = $(CORNERS:%=build/padring/lib/sg13g2_io_%_less_analog.lib)
PADRING_SOURCES = padring/rtl/padring.sv padring/rtl/padring_core.sv padring/padring.sdc padring/config.mk
PADRING_TCL = build/padring/footprint.tcl build/padring/pdn.tcl
PADRING_PICTURES = build/doc/padring.png build/doc/padring_analog_side.png
PADRING_LAYOUT = padring/global_connect.tcl padring/make_tracks.tcl padring/fastroute.tcl padring/post_cts.tcl
PADRING_FLOW = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath padring/config.mk) WORK_HOME=$(abspath build/padring) \
	PROJECT=$(abspath .)

# the comparison, pad and supply results stay for the second-opinion tests, so they are targets of their own and
# not intermediate
all: $(FRAME) $(SCHEMATICS) $(STICKS) $(LAYOUTS) $(ARRAY_VIEWS) $(RING_SIDE) $(LIBERTY) $(COMPARED) $(PADS) $(SUPPLIED) \
	$(DATASHEETS) $(ANALOG_PAD) $(PADRING_IO) $(PADRING_TOP) $(PADRING_SYNTH) $(PADRING_FINAL) $(PADRING_PICTURES)

$(PADRING_TOP): padring/ring.py padring/top.py talshift/cells.py talshift/template.py
	python3 -m padring.top --out $@

$(ANALOG_PAD) &: padring/analog_pad.py padring/ring.py padring/top.py talshift/spice.py talshift/liberty.py \
		signoff/talshift.limits.toml $(CORNERS:%=lib/talshift_%.lib)
	$(PYTHON) -m padring.analog_pad --out build/lib

$(PADRING_IO) &: padring/analog_pad.py
	$(PYTHON) -m padring.analog_pad --kit-copy build/padring/lib

$(PADRING_SYNTH): $(PADRING_SOURCES) $(DRAWN:%=lef/%.lef) $(CORNERS:%=lib/talshift_%.lib)
	mkdir -p build/padring
	$(PADRING_FLOW) synth > build/padring/synth.out 2>&1 || { tail -20 build/padring/synth.out; exit 1; }

$(PADRING_TCL) &: padring/floorplan.py padring/ring.py padring/top.py lef/lsup_x1.lef
	python3 -m padring.floorplan --footprint build/padring/footprint.tcl --pdn build/padring/pdn.tcl

# the floorplan, placement, clock tree, routing, fill and merged GDS, once the slices' views exist
padring: $(PADRING_FINAL)
$(PADRING_FINAL): $(PADRING_SYNTH) $(PADRING_TCL) $(PADRING_LAYOUT) $(DRAWN:%=build/gds/%.gds)
	start=$$(date +%s); $(PADRING_FLOW) > build/padring/flow.out 2>&1 || { tail -30 build/padring/flow.out; exit 1; }; \
	echo "stage padring flow: $$(( $$(date +%s) - start )) s"

$(PADRING_PICTURES) &: $(PADRING_FINAL) padring/picture.py
	$(PYTHON) -m padring.picture --gds $(PADRING_FINAL) --chip build/doc/padring.png \
		--analog-side build/doc/padring_analog_side.png

build/compare/%.json: build/extracted/%.spice build/cells/%.spice benches/compare.py talshift/characterise.py \
		talshift/cells.py
	PYTHONPATH=. $(PYTHON) benches/compare.py --cell $* --schematic build/cells/$*.spice --jobs 4

build/pad/%.json: build/extracted/%.spice benches/pad.py benches/pad_node.py talshift/characterise.py \
		talshift/cells.py signoff/talshift.limits.toml
	PYTHONPATH=.:benches $(PYTHON) benches/pad.py --cell $* --out $@

build/passive/%.json: build/extracted/%.spice benches/filler.py talshift/characterise.py talshift/cells.py \
		signoff/talshift.limits.toml
	PYTHONPATH=. $(PYTHON) benches/filler.py --cell $* --out $@

# a passive slice has no arc, so its datasheet reads its supply run and not the comparison
$(PASSIVE:%=build/doc/datasheets/%.rst): build/doc/datasheets/%.rst: build/passive/%.json build/characterise/%.json \
		build/lef/%.lef talshift/datasheet.py talshift/cells.py
	$(PYTHON) -m talshift.datasheet --cell $*

# the datasheet of a cell that drives the bond pad reads its pad run
$(PADDED:%=build/doc/datasheets/%.rst): build/doc/datasheets/%.rst: build/pad/%.json

build/doc/datasheets/%.rst: build/characterise/%.json build/compare/%.json build/lef/%.lef talshift/datasheet.py \
		talshift/cells.py signoff/talshift.limits.toml
	$(PYTHON) -m talshift.datasheet --cell $*

build/doc/datasheets/%_delay.png: build/characterise/%.json doc/datasheets/plot_delay.py talshift/cells.py
	PYTHONPATH=. $(PYTHON) doc/datasheets/plot_delay.py --cell $*

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract signoff/talshift.toml $*

$(LIBERTY) &: $(EXTRACTED) $(PASSIVE:%=build/lef/%.lef) talshift/characterise.py talshift/liberty.py \
		talshift/verilog.py talshift/cells.py
	$(PYTHON) -m talshift characterise --out build

# an array is drawn again when a cell that it holds is
define array_rule
build/gds/$(1).gds build/cells/$(1).spice &: $(patsubst %,build/gds/%.gds,$(shell python3 -m talshift.abutment \
		--cells $(1))) talshift/array.py talshift/abutment.py talshift/cells.py
	$$(PYTHON) -m talshift array $(1) --out build
endef
$(foreach array,$(ARRAYS),$(eval $(call array_rule,$(array))))

# the analog side of the pad ring as one array, its slices in ring order
$(filter-out build/extracted/%,$(RING_SIDE)) &: $(DRAWN:%=build/gds/%.gds) padring/ring_side.py padring/ring.py \
		padring/top.py talshift/array.py talshift/cells.py
	$(PYTHON) -m padring.ring_side --out build

# draw the side again and take its schematic, as a fault's build does
ring-side:
	$(PYTHON) -m padring.ring_side --out build
	cp build/cells/ring_side.spice cells/ring_side.spice

$(FRAME) &: $(FRAME_SOURCES)
	$(PYTHON) -m talshift build --out build

build/cells/%.spice: cells/%.py talshift/hdl.py talshift/cells.py
	PYTHONPATH=. $(HDL_PYTHON) cells/$*.py

# every drive of lsup and of lsdn is drawn from one description
$(filter build/cells/lsup_x%.spice build/cells/lsup_en_x%.spice,$(SCHEMATICS)): cells/lsup.py
$(filter build/cells/lsdn_x%.spice,$(SCHEMATICS)): cells/lsdn.py

build/doc/cells/%_stick.txt: build/cells/%.spice talshift/stick.py talshift/euler.py talshift/cells.py
	$(PYTHON) -m talshift stick $* --out build

build/gds/%.gds build/lef/%.lef &: build/cells/%.spice $(FRAME_SOURCES) talshift/stick.py talshift/euler.py talshift/floorplan.py talshift/draw.py
	$(PYTHON) -m talshift layout $* --out build

# schematics keep their build time, so the extracted netlists stay newer and are not made again
views: all
	for cell in $(DRAWN) $(DESCRIBED) $(ARRAYS) ring_side; do cp -p build/cells/$$cell.spice cells/; done
	for cell in $(DRAWN); do cp build/lef/$$cell.lef lef/; done
	cp build/doc/template_derivation.rst doc/
	mkdir -p doc/cells && cp $(STICKS) doc/cells/
	mkdir -p lib verilog && cp build/lib/*.lib lib/ && cp build/verilog/*.v verilog/
	mkdir -p doc/datasheets && cp $(DATASHEETS) doc/datasheets/
	cp $(PADRING_TOP) padring/rtl/padring.sv
	cp $(PADRING_PICTURES) doc/

# remake one cell's schematic and layout alone, as a fault's build does
cell-%:
	PYTHONPATH=. $(HDL_PYTHON) cells/$*.py
	cp build/cells/$*.spice cells/$*.spice
	$(PYTHON) -m talshift layout $* --out build

stick-%:
	PYTHONPATH=. $(HDL_PYTHON) cells/$*.py
	$(PYTHON) -m talshift stick $* --out build

unit:
	$(PYTHON) -m pytest -q tests

# the corner study needs the extracted netlists alone and no sign-off run; it is not part of test
sweep: $(SWEPT:%=build/extracted/%.spice) build/extracted/ring_side.spice
	PYTHONPATH=. $(PYTHON) benches/sweep.py --jobs $(JOBS)
	PYTHONPATH=. $(PYTHON) -m padring.side --pad-pf $$(PYTHONPATH=. $(PYTHON) benches/pad_node.py | \
		sed -n 's/^pad_node_pf = //p')

signoff: all
	$(SIGNOFF) run signoff/talshift.toml

test: all
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "stage unit tests: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(SIGNOFF) run signoff/talshift.toml; signed=$$?; \
	echo "stage signoff run talshift: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(SIGNOFF) run signoff/padring.toml --early $(PADRING_SYNTH); early=$$?; \
	$(SIGNOFF) run signoff/padring.toml; ring=$$?; \
	echo "stage signoff run padring: $$(( $$(date +%s) - start )) s"; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$status -eq 0 && test $$signed -eq 0 && test $$early -eq 0 && test $$ring -eq 0
