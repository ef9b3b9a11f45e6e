# Settings that every mult8 block shares, whatever its platform; hd.mk and fmx12t.mk include this file
FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = mult8
export DESIGN_NICKNAME = mult8_$(VARIANT)

export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/block/netlist/mult8_$(VARIANT).v
export SDC_FILE = $(ROOT_DIR)/flow/mult8.sdc
export PRE_FLOORPLAN_TCL = $(ROOT_DIR)/flow/dont_touch.tcl

export CORE_UTILIZATION = 40
export DONT_BUFFER_PORTS = 1
export OR_SEED = 1
