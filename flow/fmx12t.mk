# mult8 on the fmx12t platform that make platform writes, from the generator's timed fmx12t netlist (VARIANT = fmx12t)
include $(dir $(lastword $(MAKEFILE_LIST)))mult8.mk

export PLATFORM = fmx12t
export PLATFORM_DIR = $(ROOT_DIR)/build/platform/fmx12t
