export DESIGN_NAME     = altzin_cal
export DESIGN_NICKNAME = altzin_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/altzin_cal.sv
export SDC_FILE           = $(DESIGN_DIR)/altzin_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only the corners that it loads, so both extremes go
# in. Hold is repaired to 0.1 ns above zero to cover the step from the flow's
# estimated parasitics to the extracted ones.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Pins go on the upper and lower edges. On the side edges every Metal1 rail
# meets the ring through a via stack, and the router took minutes to clear a
# pin squeezed between two of them.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty allows a fanout of 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid. On the grid, and with a layer
# adjustment of 0.3, global and detailed routing take a third of the time.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Plain fill only, because decap cells serve no purpose at 20 kHz.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
