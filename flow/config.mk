# ==============================================================================
# config.mk  rx_core on the ORFS asap7 platform
# ==============================================================================

FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_SRC)/../rtl)

export DESIGN_NAME     = rx_core
export DESIGN_NICKNAME = rx_core
export PLATFORM        = asap7

# ---- Sources -----------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES   = $(addprefix $(RTL_DIR)/, rx_deser_slice.sv rx_deser.sv thermo_decode.sv \
                           ffe.sv dfe.sv sslms.sv prbs_gen.sv prbs_chk.sv regs.sv seq.sv \
                           offset_cal.sv eye_scan.sv rx_core.sv)
export SDC_FILE        = $(FLOW_SRC)/constraint.sdc

# ---- Cells and corners -------------------------------------------------------
# SLVT throughout: the 4 GHz strobes keep only a few ps at SS with it and miss with RVT.
export ASAP7_USE_VT    = SLVT
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# ABC would take the first -period in the SDC (a 250 ps bench phase) for every path.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# ---- Floorplan and placement -------------------------------------------------
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN     = 2
export PLACE_DENSITY   = 0.50

# A port buffer on rx_clk (clk_core) hides the net from the tree builder.
export DONT_BUFFER_PORTS = 1

# ---- Clock tree and repair ---------------------------------------------------
export PRE_CTS_TCL     = $(FLOW_SRC)/pre_cts.tcl
export HOLD_SLACK_MARGIN ?= 5
export SETUP_SLACK_MARGIN = 0

# ---- Run ---------------------------------------------------------------------
export OR_SEED         = 7
export NUM_CORES      ?= 4
