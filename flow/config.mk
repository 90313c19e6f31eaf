# -----------------------------------------------------------------------------
# config.mk  ORFS settings of the sequencer on sky130hd
# -----------------------------------------------------------------------------

export DESIGN_NAME        = guestrail_seq
export DESIGN_NICKNAME    = guestrail_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(GUESTRAIL_ROOT)/rtl/guestrail_seq.sv
export SDC_FILE           = $(GUESTRAIL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
SC_LIB                    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan, about 120 cells
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 10 10 90 90
export PLACE_DENSITY      = 0.5

# per-corner worst slack, appended to the final report
export POST_FINAL_REPORT_TCL = $(GUESTRAIL_ROOT)/flow/corner_slack.tcl
