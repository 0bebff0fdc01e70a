# ============================================================================
# flow.mk  calibration engine through the stock OpenROAD flow
# ============================================================================

# Keep the including Makefile's default goal
FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: engine_flow

# Every run starts from RTL, and a failed step or missing report exits
# non-zero with no figures printed.
engine_flow:
	python3 flow/run_flow.py

.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
