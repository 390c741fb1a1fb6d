# kutani_logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd).
# Read by flow/run, which sets KUTANI_ROOT (the project's root); the flow's work folders go to WORK_HOME.
export DESIGN_NAME     = kutani_logic
export DESIGN_NICKNAME = kutani_logic
export PLATFORM        = sky130hd

# Whatever rtl/ holds when the flow runs: every SystemVerilog file, read at once by slang.
export VERILOG_FILES      = $(sort $(wildcard $(KUTANI_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# Yosys's own abc pass inside `synth` is skipped (it slows the adders on sky130hd); the flow's mapping
# abc still runs.
export SYNTH_ARGS         = -noabc
export SDC_FILE           = $(KUTANI_ROOT)/flow/kutani_logic.sdc

# Repair at both extremes, not at typical alone: the kit's slowest and fastest Liberty that cover
# 1.8 V +- 5 % and -40 to 125 C (ss at 1.60 V 100 C; ff at 1.95 V -40 C). The 5 % derate is in the SDC.
SKY130HD_LIB          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 4,000 cells: a loose core keeps global and detailed routing short.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
# Some margin so that the slack left after repair survives routing's parasitics.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Output ports driven by their flip-flops directly (inputs still buffered).
export BUFFER_PORTS_ARGS = -inputs
