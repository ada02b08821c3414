export DESIGN_NAME = satcol_ctrl
export PLATFORM    = sky130hd

SATCOL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(SATCOL_FLOW)/../rtl/satcol_ctrl.sv)
export SDC_FILE      = $(SATCOL_FLOW)/satcol_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The RTL's OPENROAD_CLKGATE instances become the kit's latch clock gate only with this define.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# CORNERS
# The kit has no Liberty at 1.62 or 1.98 V, so its 1.60 V and 1.95 V files stand for the ends of
# the supply range. Timed one at a time on the routed block, ss at 1.60 V and -40 C gave the least
# setup slack and ff at 1.95 V and -40 C the least hold slack. At 1.95 V the cells are faster cold
# than at 100 C, while at 1.60 V they are slower cold. The 30 mV that ff lacks at the top of the
# range would cost under 10 ps of hold slack on the trend from 1.76 V, well inside the hold
# margin below.
SATCOL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SATCOL_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SATCOL_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
# At 30% the four clock gates' trees left two met3 spacing violations that detailed routing
# kept for twenty iterations, and with the precharge's register at 20% one met3 short and then six
# violations stayed for over fifty, so the core is given more room.
export CORE_UTILIZATION  = 15
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1

# A clkbuf_4 tree is enough for 56 registers behind four clock gates at 10 MHz, and its switching
# counts in the supply current.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# REPORTS
export POST_FINAL_REPORT_TCL = $(SATCOL_FLOW)/post_final.tcl
