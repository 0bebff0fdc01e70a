# ============================================================================
# crossings.mk  block and top benches at the range crossings
# ============================================================================

CROSSINGS_CONFIG  := crossings/nasbiquad_crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_CORNERS := ss_cold_plow ff_hot_lowv
CROSSINGS_BENCHES := ota_gm dac_range comparator_taps integrator_step engine_cosim top
POWER_CORNERS     := tt ff_hot

.PHONY: crossings power-code31

# ----------------------------------------------------------------------------
# Runs, one at a time
# ----------------------------------------------------------------------------
# Each run's output and exit status are kept beside its folder, so that the
# summary can tell a failed run from one that never started. The commit and
# the files changed since it are recorded, because the runs read the work
# tree. The top bench's mismatch samples are left out at the crossings.
define crossings_run
	@mkdir -p $(CROSSINGS_DIR)
	@{ echo "commit $$(git rev-parse --short HEAD), started $$(date -u '+%F %T') UTC" ; \
	  git status --short --untracked-files=no ; } > $(CROSSINGS_DIR)/tree.txt
	@for corner in $(2); do \
	  for bench in $(1); do \
	    run=$(CROSSINGS_DIR)/$${bench}_$${corner} ; \
	    rm -f $$run.log $$run.status ; \
	    echo "---- $$bench at $$corner ----" ; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 --out $$run -j 1 > $$run.log 2>&1 ; \
	    echo $$? > $$run.status ; \
	    cat $$run.log ; \
	  done ; \
	done
endef

# Summary of the runs of benches $(1) at corners $(2), written to file $(3)
define crossings_summary
	@{ cat $(CROSSINGS_DIR)/tree.txt ; echo ; \
	  $(PYTHON) crossings/summary.py $(CROSSINGS_DIR) \
	  $(foreach corner,$(2),$(foreach bench,$(1),$(bench):$(corner))) ; } \
	  > $(CROSSINGS_DIR)/$(3) ; status=$$? ; \
	  cat $(CROSSINGS_DIR)/$(3) ; exit $$status
endef

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

crossings: cosim layout
	$(call crossings_run,$(CROSSINGS_BENCHES),$(CROSSINGS_CORNERS))
	$(call crossings_summary,$(CROSSINGS_BENCHES),$(CROSSINGS_CORNERS),summary.txt)

power-code31: cosim layout
	$(call crossings_run,power_code31,$(POWER_CORNERS))
	$(call crossings_summary,power_code31,$(POWER_CORNERS),power_code31.txt)
