PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS = drt__tap_1 drt__fill_1 drt__c2_1 drt__nor2b_1 drt__or3b_1 drt__or3dummy_1 drt__nor3b_1 \
	drt__inv_1 drt__inv_2 drt__tiehi_1 drt__tielo_1
LOGIC = drt__c2_1 drt__nor2b_1 drt__or3b_1 drt__or3dummy_1 drt__nor3b_1 drt__inv_1 drt__inv_2 \
	drt__tiehi_1 drt__tielo_1
CORNERS = tt_025C_1v80 ss_100C_1v60

LAYOUT = layout/rules.tcl layout/draw.tcl layout/or3.tcl layout/small.tcl layout/make.tcl
VIEWS = $(foreach cell,$(CELLS),build/mag/$(cell).mag build/gds/$(cell).gds build/lef/$(cell).lef)

# netlists of the characteriser, which the balance bench of drt__or3dummy_1 also compares with
EXTRACTED = $(LOGIC:%=build/extracted/%.spice)
LIBERTY = $(CORNERS:%=build/lib/drt__%.lib)
VERILOG = $(CELLS:%=build/verilog/%.v)

# routed block of the row cells
BLOCK = build/block/final.odb build/block/final.def

PYTHON = build/venv/bin/python
# a python with the klayout module, for flow/stream.py
PYTHON_EXE ?= /opt/eda/bin/python
SIGNOFF = signoff run signoff/dualrail.toml

# run $(2) as timed stage $(1)
stage = (start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(($$(date +%s) - start)) s"; exit $$status)

RUN ?= characterisation and sign-off run of commit $(shell git rev-parse --short HEAD)

.PHONY: all block lef liberty verilog datasheets venv test signoff clean

all: $(VIEWS) $(EXTRACTED) $(LIBERTY) $(VERILOG) build/block/final.gds

# layout
.SECONDEXPANSION:
build/mag/%.mag build/gds/%.gds build/lef/%.lef: $$(wildcard layout/cells/$$*.tcl) $(LAYOUT)
	@test -f layout/cells/$*.tcl || { echo "$*: there is no layout script layout/cells/$*.tcl" >&2; exit 1; }
	@mkdir -p build/log
	@rm -f build/mag/$*.mag build/gds/$*.gds build/lef/$*.lef
	@echo "magic $*"
# magic's exit status can't be trusted, so the three views are checked instead
	@CELL=$* OUT=build magic -dnull -noconsole -rcfile $(MAGICRC) layout/make.tcl \
		</dev/null >build/log/$*.magic.log 2>&1 || true
	@for view in mag/$*.mag gds/$*.gds lef/$*.lef; do \
		test -s build/$$view || { \
			grep -i failed build/log/$*.magic.log >&2; \
			echo "$*: magic wrote no build/$$view (log in build/log/$*.magic.log)" >&2; \
			rm -f build/mag/$*.mag build/gds/$*.gds build/lef/$*.lef; \
			exit 1; }; \
	done

build/extracted/%.spice: build/gds/%.gds cells/%.cdl signoff/dualrail.toml
	signoff extract signoff/dualrail.toml $*

lef: $(CELLS:%=build/lef/%.lef)
	cp build/lef/drt__*.lef lef/

# one pool runs one ngspice process for each cell and corner
$(LIBERTY) &: $(EXTRACTED) $(CELLS:%=build/lef/%.lef) dualrail/characterise.py dualrail/cells.py | build/venv/.installed
	$(PYTHON) -m dualrail.characterise --lef build/lef --work build/characterise --out build/lib

$(VERILOG) &: build/lib/drt__tt_025C_1v80.lib dualrail/verilog.py dualrail/liberty.py | build/venv/.installed
	$(PYTHON) -m dualrail.verilog $< build/verilog

liberty: $(LIBERTY)
	mkdir -p lib
	cp $(LIBERTY) lib/

verilog: $(VERILOG)
	mkdir -p verilog
	cp $(VERILOG) verilog/

# after a whole sign-off run, whose figures the pages quote
datasheets: $(CELLS:%=build/gds/%.gds) | build/venv/.installed
	@mkdir -p build/doc doc/cells
	@for cell in $(CELLS); do \
		klayout -zz -r dualrail/picture.py -rd gds=build/gds/$$cell.gds -rd out=build/doc/$$cell.png || exit 1; \
	done
	$(PYTHON) -m dualrail.datasheet --run "$(RUN)" --values build/signoff/dualrail/spec/values.csv --out build/doc
	cp build/doc/drt__*.rst build/doc/drt__*.png doc/cells/
	cp build/doc/compare.rst doc/compare.rst

# the netlist is checked before OpenROAD runs, and the rows after it
$(BLOCK) &: flow/block.tcl flow/block.v layout/rules.tcl lef/site.lef signoff/dualrail.toml \
		$(CELLS:%=build/lef/%.lef) dualrail/block.py dualrail/routed.py | build/venv/.installed
	@mkdir -p build/block
	$(PYTHON) -m dualrail.block --netlist flow/block.v --config signoff/dualrail.toml --lef-dir build/lef
	@rm -f $(BLOCK)
	@echo "openroad flow/block.tcl"
	@$(call stage,block,OMP_NUM_THREADS=1 openroad -exit -no_init -threads 1 -log build/block/openroad.log \
		flow/block.tcl >/dev/null) || { tail -5 build/block/openroad.log >&2; rm -f $(BLOCK); exit 1; }
	@for view in $(BLOCK); do test -s $$view || { echo "openroad wrote no $$view" >&2; exit 1; }; done
	$(PYTHON) -m dualrail.routed build/block/final.def --lef-dir build/lef | tee build/block/figures.txt

build/block/final.gds: $(BLOCK) flow/stream.py $(CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) flow/stream.py --def build/block/final.def --gds-dir build/gds --lef-dir build/lef \
		--out $@

block: build/block/final.gds

# python
venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# checks
test: venv all
	@status=0; \
	$(call stage,pytest,$(PYTHON) -m pytest tests) || status=1; \
	$(call stage,signoff,$(SIGNOFF)) || status=1; \
	exit $$status

signoff:
	@$(call stage,signoff,$(SIGNOFF))

clean:
	rm -rf build
