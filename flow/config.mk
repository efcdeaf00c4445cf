# =============================================================================
# config.mk  ORFS configuration of the sequencer on sky130hd
# =============================================================================

export DESIGN_NAME     = wolra_seq
export DESIGN_NICKNAME = wolra_seq
export PLATFORM        = sky130hd

# -----------------------------------------------------------------------------
# Sources and constraints
# -----------------------------------------------------------------------------

export VERILOG_FILES      = $(WOLRA_ROOT)/rtl/wolra_seq.sv \
                            $(WOLRA_ROOT)/rtl/wolra_cells.sv \
                            $(WOLRA_ROOT)/rtl/wolra_clkgate.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D WOLRA_KIT_CELLS
export SDC_FILE           = $(WOLRA_ROOT)/flow/constraint.sdc

# The post-CTS hook sources the SDC again, and SDC_FILE is gone by then
export WOLRA_SDC          = $(WOLRA_ROOT)/flow/constraint.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The kit has no Liberty inside 0 to 70 C: slow is ss at 1.60 V and -40 C,
# which is slower than at 100 C, and fast is ff at 1.95 V and 100 C.

export KIT_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan, timing repair and reports
# -----------------------------------------------------------------------------

export ABC_AREA               = 1
export CORE_UTILIZATION       = 65
export PLACE_DENSITY          = 0.80

# Timing-driven placement strips every buffer first, the step clock driver
# among them
export GPL_TIMING_DRIVEN      = 0
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1

# A tree only below the mode gate. CLK and the step clock each drive a
# handful of pins, and the capture clock pulses once a word, so a buffer
# there would cost more than it saves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list sky130_fd_sc_hd__clkbuf_2 -clk_nets "mode_clk"
export POST_CTS_TCL           = $(WOLRA_ROOT)/flow/post_cts.tcl

# The ports face the analog core and the SoC side by side, a few microns
# away, so they are not buffered
export DONT_BUFFER_PORTS      = 1

# RST_N selects the step clock, and report_checks from it does not end
export SKIP_REPORT_METRICS    = 1
