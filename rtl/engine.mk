# ============================================================================
# engine.mk  calibration engine library and bench
# ============================================================================

# Keep the including Makefile's default goal, since these are the first
# targets that make would otherwise see.
ENGINE_SAVED_GOAL := $(.DEFAULT_GOAL)

# ----------------------------------------------------------------------------
# Sources and outputs
# ----------------------------------------------------------------------------

ENGINE_RTL        := rtl/nasbiquad_cal.sv
ENGINE_COSIM_TOP  := rtl/nasbiquad_cal_cosim.sv
ENGINE_TB         := tb/engine/nasbiquad_loop_model.sv tb/engine/nasbiquad_cal_tb.sv

ENGINE_COSIM_DIR  := build/cosim
ENGINE_COSIM_SO   := $(ENGINE_COSIM_DIR)/nasbiquad_cal_cosim.so

ENGINE_BENCH_DIR  := build/engine_bench
ENGINE_BENCH_BIN  := $(ENGINE_BENCH_DIR)/obj_dir/Vnasbiquad_cal_tb

.PHONY: cosim engine_bench

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------

cosim: $(ENGINE_COSIM_SO)

# vlnggen names its output after the last argument ending in ".v", so these
# ".sv" sources give a bare ".so", which is renamed. It also exits 0 when
# Verilator fails, so the output file is the test of success.
$(ENGINE_COSIM_SO): $(ENGINE_COSIM_TOP) $(ENGINE_RTL)
	rm -rf $(ENGINE_COSIM_DIR)/_obj_dir $(ENGINE_COSIM_DIR)/.so $@
	mkdir -p $(ENGINE_COSIM_DIR)
	cd $(ENGINE_COSIM_DIR) && \
	  ngspice vlnggen -- --top-module nasbiquad_cal_cosim $(abspath $^) > vlnggen.log 2>&1 ; \
	  test -f .so || { cat vlnggen.log ; exit 1 ; }
	mv $(ENGINE_COSIM_DIR)/.so $@

# ----------------------------------------------------------------------------
# Self-checking bench
# ----------------------------------------------------------------------------

$(ENGINE_BENCH_BIN): $(ENGINE_RTL) $(ENGINE_TB)
	mkdir -p $(ENGINE_BENCH_DIR)
	verilator --binary --timing --timescale 1ns/1ps -j 1 --top-module nasbiquad_cal_tb \
	  --Mdir $(ENGINE_BENCH_DIR)/obj_dir $^ > $(ENGINE_BENCH_DIR)/build.log 2>&1 || \
	  { cat $(ENGINE_BENCH_DIR)/build.log ; exit 1 ; }

# The bench exits 0 with failures counted, and the missing count line is
# what marks a run that crashed or stopped early.
engine_bench: $(ENGINE_BENCH_BIN)
	$(ENGINE_BENCH_BIN) +verilator+quiet > $(ENGINE_BENCH_DIR)/run.log 2>&1 ; \
	  status=$$? ; cat $(ENGINE_BENCH_DIR)/run.log ; \
	  test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(ENGINE_BENCH_DIR)/run.log

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

ENGINE_RESET_TB   := tb/engine/nasbiquad_cal_reset_tb.sv
ENGINE_RESET_DIR  := build/engine_reset
ENGINE_RESET_BIN  := $(ENGINE_RESET_DIR)/nasbiquad_cal_reset_tb.vvp

.PHONY: engine_reset

$(ENGINE_RESET_BIN): $(ENGINE_RTL) $(ENGINE_RESET_TB)
	mkdir -p $(ENGINE_RESET_DIR)
	iverilog -g2012 -Wall -s nasbiquad_cal_reset_tb -o $@ $^ > $(ENGINE_RESET_DIR)/build.log 2>&1 || \
	  { cat $(ENGINE_RESET_DIR)/build.log ; rm -f $@ ; exit 1 ; }

# As with the bench, a run without its count line has crashed or stopped
# early, and fails.
engine_reset: $(ENGINE_RESET_BIN)
	vvp -n $(ENGINE_RESET_BIN) > $(ENGINE_RESET_DIR)/run.log 2>&1 ; \
	  status=$$? ; cat $(ENGINE_RESET_DIR)/run.log ; \
	  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' $(ENGINE_RESET_DIR)/run.log

.DEFAULT_GOAL := $(ENGINE_SAVED_GOAL)
