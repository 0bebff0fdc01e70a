# ============================================================================
# datasheet.mk  runs and plots of the datasheet
# ============================================================================

DATASHEET_CONFIG  := signoff/nasbiquad.toml
DATASHEET_DIR     := build/datasheet
DATASHEET_PNG_DIR := doc/datasheet
DATASHEET_JOBS    ?= 2

# Run folders, each with its benches, corner and sample count
DATASHEET_RUNS    := samples tt ss_cold ff_hot
DATASHEET_samples := top --corner tt --samples 30
DATASHEET_tt      := fc_code noise --corner tt --samples 0
DATASHEET_ss_cold := top fc_code thd --corner ss_cold --samples 0
DATASHEET_ff_hot  := top fc_code --corner ff_hot --samples 0

.PHONY: datasheet datasheet-runs datasheet-plots

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The top bench at tt comes from the mismatch run, which also runs the
# nominal point. Samples asked for in a run of fc_code or noise would draw
# 30 samples of those benches too, so they run at tt in a folder of their own.
# signoff sim ends non-zero on a failed run and on a missed row that is not
# a stretch, and either stops the target.

# One run, its output kept beside its folder
define datasheet_run
	@echo "---- signoff sim $(DATASHEET_$(1)) ----"
	@signoff sim $(DATASHEET_CONFIG) $(DATASHEET_$(1)) -j $(DATASHEET_JOBS) \
	  --out $(DATASHEET_DIR)/$(1) > $(DATASHEET_DIR)/$(1).log 2>&1 ; status=$$? ; \
	  cat $(DATASHEET_DIR)/$(1).log ; \
	  test $$status -eq 0 || { echo "datasheet: run $(1) ended with status $$status" ; exit 1 ; }

endef

datasheet-runs: cosim layout
	@rm -rf $(DATASHEET_DIR)
	@mkdir -p $(DATASHEET_DIR)
	$(foreach run,$(DATASHEET_RUNS),$(call datasheet_run,$(run)))

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# datasheet-plots redraws from the runs already in $(DATASHEET_DIR).

define datasheet_plots
	@for corner in tt ss_cold ff_hot; do \
	  $(PYTHON) -m nasbiquad.datasheet_plots response $(DATASHEET_DIR) $$corner || exit 1 ; \
	done
	$(PYTHON) -m nasbiquad.datasheet_plots plots $(DATASHEET_DIR) $(DATASHEET_PNG_DIR)
endef

datasheet: datasheet-runs layout-png
	$(datasheet_plots)

datasheet-plots:
	$(datasheet_plots)
