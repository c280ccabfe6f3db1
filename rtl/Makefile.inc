# ==============================================================================
# Makefile.inc    Icarus build of the SAR controller for d_cosim
# ==============================================================================

SAR_CTRL_SOURCES := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: $(SAR_CTRL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $(SAR_CTRL_SOURCES)
