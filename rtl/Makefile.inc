# ==============================================================================
# Makefile.inc    Icarus build of the SAR controller for d_cosim
# ==============================================================================

SAR_CTRL_SOURCES := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: $(SAR_CTRL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $(SAR_CTRL_SOURCES)

# ------------------------------------------------------------------------------
# Controller bench and reset test
# ------------------------------------------------------------------------------
# Compiled on every run, since a fault's copy of the project may not keep file
# times. vvp exits non-zero on $fatal and on a failed load.

CONTROLLER_BUILD   := build/controller
CONTROLLER_BENCHES := tb_sar_ctrl tb_sar_ctrl_reset

.PHONY: controller

controller:
	@mkdir -p $(CONTROLLER_BUILD)
	@set -e; for bench in $(CONTROLLER_BENCHES); do \
		iverilog -g2012 -Wall -s $$bench -o $(CONTROLLER_BUILD)/$$bench.vvp \
			rtl/sar_ctrl.sv tests/controller/$$bench.sv; \
		vvp -n $(CONTROLLER_BUILD)/$$bench.vvp; \
	done
