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
CELLS := $(notdir $(wildcard cells/*))
REFERENCE := sg13g2_dlhq_1
LAYOUT_LIBRARY := layout/row.rb layout/devices.rb

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice) build/extracted/$(REFERENCE).spice

.PHONY: all layout lef extract signoff test unit views clean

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

# signoff empties its own folder, so its last line is kept beside it
signoff: layout lef extract
	@mkdir -p build
	@status=0; signoff run $(CONFIG) 2>&1 | tee build/signoff.out || status=$$?; \
	echo "signoff last line: $$(tail -n 1 build/signoff.out)"; exit $$status

unit:
	$(PYTHON) -m pytest tests -q

# each step timed for the CI log
timed = start=$$(date +%s); $(MAKE) --no-print-directory $(1); echo "=== make $(1): $$(($$(date +%s) - start)) s"

test:
	@$(call timed,unit)
	@$(call timed,layout)
	@$(call timed,lef)
	@$(call timed,extract)
	@$(call timed,signoff)

views: lef
	cp $(LEF) lef/

clean:
	rm -rf build
