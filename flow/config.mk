# np_seq in the stock OpenROAD flow, sky130hd
export DESIGN_NAME = np_seq
export DESIGN_NICKNAME = np_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(NP_ROOT)/rtl/np_seq.sv
export SDC_FILE = $(NP_ROOT)/flow/np_seq.sdc

# Time both ends of the kit's range: slow at 100 C and 1.60 V, fast at -40 C and 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fix the die: a utilisation target gives a core narrower than two power straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
