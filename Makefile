SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif

PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CONFIG := signoff/kilt.toml
# a cell is drawn once its folder holds a layout macro
CELLS := $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.rb))))
REFERENCE := sg13g2_dlhq_1
LAYOUT_LIBRARY := $(wildcard layout/*.rb)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice) build/extracted/$(REFERENCE).spice

# corners and Liberty names come from the locked limits
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/kilt.limits.toml | head -n 3)
LIBERTY := $(addprefix build/,$(shell sed -n 's/^lib = \["\(.*\)"\]/\1/p' signoff/kilt.limits.toml))
VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := kilt/characterise.py kilt/spice.py kilt/measure.py

.PHONY: all layout lef extract lib verilog block signoff test unit views clean

all: signoff

layout: $(GDS)

build/gds/%.gds: cells/$$*/$$*.rb $(LAYOUT_LIBRARY)
	$(KLAYOUT) -zz -r $< -rd out=build/gds

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice kilt/lef.py
	$(PYTHON) -m kilt.lef $* --gds $< --schematic cells/$*/$*.spice --output $@

extract: $(EXTRACTED)

SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)

$(EXTRACTED) &: $(GDS) $(SCHEMATICS) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS) $(REFERENCE)

lib: $(LIBERTY)

build/char/stamp: $(CELLS:%=build/extracted/%.spice) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml) $(LEF) $(CHARACTERISER)
	$(PYTHON) -m kilt.characterise $(CELLS) $(CORNERS:%=--corner %) --output build/char --runs build/char/runs
	touch $@

build/lib/kilt_%.lib: build/char/stamp kilt/liberty.py
	corner=$(firstword $(subst _, ,$*)); \
	$(PYTHON) -m kilt.liberty --corner $$corner --output $@ $(CELLS:%=build/char/$$corner/%.json)

verilog: $(VERILOG)

build/verilog/%.v: cells/$$*/$$*.v $(filter %typ_1p20V_25C.lib,$(LIBERTY)) kilt/verilog.py
	$(PYTHON) -m kilt.verilog $* --behaviour $< --liberty $(filter %typ_1p20V_25C.lib,$(LIBERTY)) --output $@

# OpenROAD-flow-scripts works in build/block/flow, and the final views are copied up
FLOW_RESULTS := build/block/flow/results/ihp-sg13g2/kilt_block/base
BLOCK_SOURCES := block/config.mk block/kilt_block.v block/kilt_block.sdc

block: build/block/6_final.gds

build/block/6_final.gds build/block/6_final.odb &: $(BLOCK_SOURCES) $(GDS) $(LEF) $(LIBERTY) kilt/subcells.py
	test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts"; exit 1; }
	$(PYTHON) -m kilt.subcells $(GDS)
	rm -rf build/block
	mkdir -p build/block/flow
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  KILT_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/block/flow > build/block/flow.log 2>&1 \
	  || { tail -n 40 build/block/flow.log; exit 1; }
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds build/block/

# signoff empties its own folder, so its last line is kept beside it
signoff: layout lef extract lib verilog block
	@mkdir -p build
	@status=0; signoff run $(CONFIG) 2>&1 | tee build/signoff.out || status=$$?; \
	echo "signoff last line: $$(tail -n 1 build/signoff.out)"; exit $$status

unit:
	$(PYTHON) -m pytest tests -q

# each step timed for the CI log
timed = start=$$(date +%s); $(MAKE) --no-print-directory $(1); echo "=== make $(1): $$(($$(date +%s) - start)) s"

# the latch path's unit cases run on the extracted sg13g2_dlhq_1, so extraction comes first
test:
	@$(call timed,layout)
	@$(call timed,lef)
	@$(call timed,extract)
	@$(call timed,unit)
	@$(call timed,lib)
	@$(call timed,verilog)
	@$(call timed,block)
	@$(call timed,signoff)

views: lef lib verilog
	cp $(LEF) lef/
	mkdir -p lib verilog
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

clean:
	rm -rf build
