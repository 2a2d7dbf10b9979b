export DESIGN_NAME = sequencer_eq
export PLATFORM    = sky130hd

SEQUENCER_EQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQUENCER_FLOW    := $(abspath $(SEQUENCER_EQ_FLOW)/../sequencer)

# SOURCES
export VERILOG_FILES      = $(abspath $(SEQUENCER_EQ_FLOW)/../../rtl/sequencer.sv) \
                            $(abspath $(SEQUENCER_EQ_FLOW)/../../rtl/sequencer_eq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_EQ_FLOW)/constraint.sdc

# The stock flow reads the clock period from the SDC as picoseconds, but the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# SLOW AND FAST CORNERS
SEQUENCER_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# CELLS
# The same cells are kept out as in the shifter's sequencer, whose macro LVS found the platform's
# delay cells wrong.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate4sd* \
    sky130_fd_sc_hd__dlymetal6s* sky130_fd_sc_hd__*_0

# SIMULATION COST
export ADDER_MAP_FILE =
export ABC_AREA = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1

# FLOORPLAN
# The die, the core and the pins are fixed, because the equalizer's top layout wires to them by
# coordinates.
export DIE_AREA       = 0 0 50 60
export CORE_AREA      = 4.60 5.44 45.08 54.40
export IO_CONSTRAINTS = $(SEQUENCER_EQ_FLOW)/pins.tcl
export PLACE_DENSITY  = 0.5

# TIMING REPAIR AND TIE CELL PADDING
# These steps are the shifter's sequencer's own scripts.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_FLOW)/tie_padding.tcl
export PRE_CTS_TCL          = $(SEQUENCER_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW)/tie_padding.tcl
