# LOGIC
# The self-checking cocotb bench of the whole logic, and a synthesis check of it in Yosys.

LOGIC_OUT := build/logic

.PHONY: logic logic-synth
logic:
	@mkdir -p $(LOGIC_OUT)
	SIGNOFF_DIR=$(LOGIC_OUT) $(PYTHON) benches/logic.py

logic-synth:
	scripts/synth_check.sh adpll_ctrl $(wildcard rtl/*.sv)
