# grpadff_chain16 on rows of grpadff_site: ORFS design config (platform ihp-sg13g2).
# Included by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (see flow/Makefile).
GRPADFF_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
GRPADFF_FLOW := $(GRPADFF_ROOT)/flow
GRPADFF_LIB  := $(GRPADFF_ROOT)/lib
GRPADFF_YAML := $(GRPADFF_ROOT)/template/grpadff.yaml

# Template values, read from the template table (never retyped here).
GRPADFF_TPL = $(if $(1),$(shell python3 -c "import yaml,functools;d=yaml.safe_load(open('$(GRPADFF_YAML)'));print(functools.reduce(lambda a,k:a[k],'$(1)'.split('.'),d))"))
export GRPADFF_SITE        := $(call GRPADFF_TPL,site.name)
export GRPADFF_SITE_HEIGHT := $(call GRPADFF_TPL,site.height)
export GRPADFF_RAIL_LAYER  := $(call GRPADFF_TPL,rails.layer)
export GRPADFF_RAIL_WIDTH  := $(call GRPADFF_TPL,rails.width)
export GRPADFF_TAP_PITCH   := $(call GRPADFF_TPL,taps.pitch)
export GRPADFF_LIBNAME     := $(call GRPADFF_TPL,library)

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = grpadff_chain16
export DESIGN_NICKNAME = grpadff_chain16

# Structural netlist of grpadff cells only: Yosys is bypassed, the netlist is read as is.
export SYNTH_NETLIST_FILES = $(GRPADFF_FLOW)/designs/grpadff_chain16.v
export VERILOG_FILES       = $(GRPADFF_FLOW)/designs/grpadff_chain16.v

# The timing spec (template block:), written by grpadff.flowspec (flow/Makefile, before ORFS):
# SDC_FILE, CORNERS (the template corners tt ss ff) with <CORNER>_LIB_FILES and TYP/SLOW/FAST_LIB_FILES,
# LIB_FILES, LAYER_PARASITICS_FILE, RCX_RULES, and the per-corner extraction hook flow/corners.tcl.
# Timing uses the grpadff Liberty only, so no optimisation step can insert a kit sg13g2 cell.
include $(WORK_HOME)/flowspec.mk

# grpadff cell views
export ADDITIONAL_LEFS = $(GRPADFF_LIB)/grpadff.lef
export ADDITIONAL_GDS  = $(GRPADFF_ROOT)/build/gds/grpadff.gds

# Rows of grpadff_site (platform config assigns PLACE_SITE with '=': override).
override export PLACE_SITE = $(GRPADFF_SITE)
export MAKE_TRACKS = $(GRPADFF_FLOW)/make_tracks.tcl
export PDN_TCL     = $(GRPADFF_FLOW)/pdn.tcl
export TAPCELL_TCL = $(GRPADFF_FLOW)/tapcell.tcl
export PRE_FLOORPLAN_TCL = $(GRPADFF_FLOW)/dont_touch.tcl
# Timing repair may add grpadff buffers (hold buffers, e.g. on an asynchronous input at ss) on the nets of
# the structural netlist; its cells stay as written (dont_touch.tcl), check_flow.py names what was added.

# Cells ORFS may insert: grpadff ones only.
override export TIEHI_CELL_AND_PORT    = grpadff_tiehi L_HI
override export TIELO_CELL_AND_PORT    = grpadff_tielo L_LO
override export MIN_BUF_CELL_AND_PORTS = grpadff_buf_2 A X
override export ABC_DRIVER_CELL        = grpadff_buf_4
# the clock tree of buf_4 and buf_8: with buf_2 in the list the ss clock slew reached 0.29 ns and the latency
# 0.50 ns, and the input-to-flop hold of lane 0 (D falling after the edge) failed at ss by 12 ps, where ORFS
# cannot add a hold buffer (the lane's cells are dont_touch, and OpenROAD stops on a port net: RSZ-3009)
export CTS_BUF_LIST = grpadff_buf_4 grpadff_buf_8
export FILL_CELLS = grpadff_fill_1 grpadff_fill_2 grpadff_fill_4

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 8
export PLACE_DENSITY = 0.60
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
