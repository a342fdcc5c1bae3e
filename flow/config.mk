export DESIGN_NAME = gibmix_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(dir $(DESIGN_CONFIG))../rtl/gibmix_seq.sv
export SDC_FILE           = $(dir $(DESIGN_CONFIG))constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow takes ABC's period from the SDC text, where it finds the name
# $period rather than a number, so it is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# timing corners
# At 1.60 V the kit's cold slow view is slower than its hot one (temperature
# inversion), so ss_n40C_1v60 serves as the slow corner.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
