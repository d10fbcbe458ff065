IVERILOG ?= iverilog
RTL_SOURCES := rtl/niakeep_ctrl.sv

.PHONY: rtl
rtl: build/rtl/niakeep_ctrl.vvp

build/rtl/niakeep_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s niakeep_ctrl -o $@ $(RTL_SOURCES)
