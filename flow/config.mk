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

# Four latches need a few hundred square microns, so the die is given directly.
# A 40 um core holds at least one met4 and one met5 stripe of the stock grid,
# whose pitch is 27 um.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# The stock tree of three clkbuf_8 drew 1.3 uA from vdd at a 100 ns retrigger,
# which put iavg over its limit. Four sinks a few microns apart need no drive,
# so the tree is built from clkbuf_1 (0.3 uA).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1

# Port buffers would put 64 more transistors into every whole-circuit transient,
# about 4 s on an 18 s Ton run at vin 1.7 V. The latches drive the ramp's switch
# gates directly.
export DONT_BUFFER_PORTS = 1

export NUM_CORES = 2
