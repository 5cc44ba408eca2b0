export DESIGN_NAME = bort_trim
export DESIGN_NICKNAME = bort_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(BORT_ROOT)/rtl/bort_trim.sv
export SDC_FILE = $(BORT_ROOT)/flow/bort_trim.sdc

# slow and fast kit corners around ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Four latches need a few hundred square microns. The die is fixed rather than
# taken from CORE_UTILIZATION, because a smaller core leaves no room between
# the met4 and met5 power stripes of the stock grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

export NUM_CORES = 2
