# mult8 on the stock sky130hd platform, from the generator's netlist of one hd map (VARIANT = hd_fa, hd_mux or hd_fah)
include $(dir $(lastword $(MAKEFILE_LIST)))mult8.mk

export PLATFORM = sky130hd
