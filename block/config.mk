export DESIGN_NAME = kilt_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KILT_ROOT)/block/kilt_block.v
export SDC_FILE = $(KILT_ROOT)/block/kilt_block.sdc

export ADDITIONAL_LEFS = $(wildcard $(KILT_ROOT)/build/lef/*.lef)
export ADDITIONAL_GDS = $(wildcard $(KILT_ROOT)/build/gds/*.gds)
export ADDITIONAL_TYP_LIBS = $(KILT_ROOT)/build/lib/kilt_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(KILT_ROOT)/build/lib/kilt_slow_1p08V_125C.lib

export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

export NUM_CORES := $(shell nproc)
