LOGIC_DIR     := build/logic
LOGIC_SOURCES := rtl/sar_cal.sv tb/loop_model.sv tb/sar_cal_tb.sv
LOGIC_BINARY  := $(LOGIC_DIR)/obj/sar_cal_tb

LOGIC_VERILATOR_FLAGS := --binary --timing --timescale 1ns/1ps --no-sched-zero-delay -Wall \
                         --build-jobs 2 --top-module sar_cal_tb -Mdir $(LOGIC_DIR)/obj -o sar_cal_tb

.PHONY: logic

# The run passes only if the bench ends normally and has printed its failure count.
logic: $(LOGIC_BINARY)
	@$(LOGIC_BINARY) +verilator+quiet > $(LOGIC_DIR)/run.log 2>&1; status=$$?; \
	cat $(LOGIC_DIR)/run.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_DIR)/run.log

# Verilator's own build output stays in build.log unless the build fails.
$(LOGIC_BINARY): $(LOGIC_SOURCES) tb/logic.mk
	@mkdir -p $(LOGIC_DIR)
	@verilator $(LOGIC_VERILATOR_FLAGS) $(LOGIC_SOURCES) > $(LOGIC_DIR)/build.log 2>&1 || \
	{ cat $(LOGIC_DIR)/build.log >&2; exit 1; }

# RESET TEST
# The bench comes first on Icarus's command line, so sar_cal takes its timescale.
RESET_SOURCES := tb/sar_cal_reset_tb.sv rtl/sar_cal.sv
RESET_BINARY  := $(LOGIC_DIR)/sar_cal_reset_tb.vvp

.PHONY: reset

reset: $(RESET_BINARY)
	@vvp -n $(RESET_BINARY) > $(LOGIC_DIR)/reset.log 2>&1; status=$$?; \
	cat $(LOGIC_DIR)/reset.log; \
	test $$status -eq 0 && grep -q '^unknowns = [0-9][0-9]*$$' $(LOGIC_DIR)/reset.log

$(RESET_BINARY): $(RESET_SOURCES) tb/logic.mk
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -o $@ $(RESET_SOURCES) > $(LOGIC_DIR)/reset_build.log 2>&1 || \
	{ cat $(LOGIC_DIR)/reset_build.log >&2; exit 1; }
