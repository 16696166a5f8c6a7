# Frame-word detector on ihp-sg13g2 with the bitrue cells

BITRUE := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = frame_word_detector
export PLATFORM    = ihp-sg13g2

# the netlist holds library cells only, so it goes to the floorplan unsynthesised
export VERILOG_FILES       = $(BITRUE)/block/frame_word_detector.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE            = $(BITRUE)/block/frame_word_detector.sdc

# bitrue's views beside the kit's
BITRUE_CELLS := bt_a21oi_1 bt_o21ai_1 bt_nand4_1 bt_nor4_1 bt_a22oi_1 bt_o22ai_1
export ADDITIONAL_LEFS      = $(foreach cell,$(BITRUE_CELLS),$(BITRUE)/build/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(BITRUE_CELLS),$(BITRUE)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS      = $(BITRUE)/build/lib/bitrue_slow_1p08V_125C.lib

# place, size and route at the slow corner, where the compare paths are critical
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_LIBS)

# tracks from the rule table, and a core origin on them
export MAKE_TRACKS = $(BITRUE)/block/make_tracks.tcl
export DIE_AREA    = 0 0 227.52 230.58
export CORE_AREA   = 20.16 22.68 207.36 207.90

# keep the bitrue instances and their nets out of the resizer's reach
export PRE_FLOORPLAN_TCL = $(BITRUE)/block/dont_touch.tcl

# fill without decaps, whose Metal1 breaks M1.b beside the rails
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PLACE_DENSITY = 0.70
export OR_SEED = 1
export TNS_END_PERCENT = 100
