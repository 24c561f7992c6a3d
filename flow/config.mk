# np_seq in the stock OpenROAD flow, sky130hd
export DESIGN_NAME = np_seq
export DESIGN_NICKNAME = np_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(NP_ROOT)/rtl/np_seq.sv
export SDC_FILE = $(NP_ROOT)/flow/np_seq.sdc

# Repair and time at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
# 1.95 V) libraries, which lie outside the channel's 1.7 to 1.9 V and -20 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, not to zero
export HOLD_SLACK_MARGIN = 0.1

# Fix the die at 80 um square, so that the core spans two pitches of the
# met4 and met5 power straps (27 um)
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
