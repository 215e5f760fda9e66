# rrs_bist alone through the stock flow on sky130hd; flow/run.py sets BIST_ROOT and WORK_HOME
export DESIGN_NAME = rrs_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(BIST_ROOT)/rtl/rrs_bist.sv
export SDC_FILE = $(BIST_ROOT)/flow/rrs_bist.sdc
export SYNTH_HDL_FRONTEND = slang

# about 150 cells: a 60 um square core is about 40% full and takes two met4 and met5 straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.55

# the stock flow repairs one corner unless given both; slow is the cold one, slower than the
# hot one in this kit at 1.6 V (nand2_1 rise 57 against 46 ps at the lightest load), fast the
# hot one at 1.95 V, the fastest that the kit ships
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
