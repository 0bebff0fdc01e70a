# ============================================================================
# Makefile  build, benches and sign-off of nasbiquad
# ============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES    := $(shell nproc)

.PHONY: all run test pytest signoff fc-code model-records clean

all: cosim

include rtl/engine.mk
include layout/layout.mk
include crossings/crossings.mk
include flow/flow.mk
include datasheet/datasheet.mk

# ----------------------------------------------------------------------------
# Calibrate at typical
# ----------------------------------------------------------------------------

run: cosim
	signoff sim signoff/nasbiquad.toml top --corner tt --samples 0 --out build/run

# ----------------------------------------------------------------------------
# Cutoff against code at the three corners
# ----------------------------------------------------------------------------
# AC sweep of the biquad at every code, outside CI. A corner whose run fails
# or prints fewer than 32 cutoffs stops the target.

FC_CORNERS := tt ss_cold ff_hot

fc-code: cosim
	@mkdir -p build/fc_code
	@for corner in $(FC_CORNERS); do \
	  signoff sim signoff/nasbiquad.toml fc_code --corner $$corner -j 1 \
	    --out build/fc_code/$$corner > build/fc_code/$$corner.log 2>&1 || \
	    { cat build/fc_code/$$corner.log ; exit 1 ; } ; \
	  grep -h '^fc_c[0-9]* = ' build/fc_code/$$corner/spec/fc_code/$$corner/run.log \
	    > build/fc_code/$$corner.txt ; \
	  test $$(wc -l < build/fc_code/$$corner.txt) -eq 32 || \
	    { echo "fc_code at $$corner: missing cutoffs" ; exit 1 ; } ; \
	done
	@paste build/fc_code/tt.txt build/fc_code/ss_cold.txt build/fc_code/ff_hot.txt \
	  | awk 'BEGIN { print "code   tt_hz    ss_cold_hz  ff_hot_hz" } \
	         { sub("fc_c", "", $$1) ; printf "%-6s %-8s %-11s %s\n", $$1, $$3, $$6, $$9 }' \
	  | tee build/fc_code/summary.txt

# ----------------------------------------------------------------------------
# Long records of the model at the three corners
# ----------------------------------------------------------------------------
# Code sweep, fixed-seed mismatch sweep, linearity and noise bands, outside
# CI. Each corner's printout is kept in build/model_records/CORNER.txt.

MODEL_CORNERS := tt ss_cold ff_hot

model-records:
	@mkdir -p build/model_records
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/nasbiquad.toml model_records --corner $$corner -j 1 \
	    --out build/model_records/$$corner > build/model_records/$$corner.log 2>&1 || \
	    { cat build/model_records/$$corner.log ; exit 1 ; } ; \
	  cp build/model_records/$$corner/spec/model_records/$$corner/command.log \
	    build/model_records/$$corner.txt ; \
	  grep '^[a-z_0-9]* = ' build/model_records/$$corner.txt ; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: cosim pytest signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# SIGNOFF FAIL and ERROR exit non-zero, OPEN exits 0 only with every
# failure on the pending list.
signoff: cosim
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" ; exit 1 ; }
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml) ; \
	  echo "---- signoff run $$config ----" ; \
	  signoff run $$config -j $(CORES) ; status=$$? ; \
	  echo "---- bench run times, $$name ----" ; \
	  $(PYTHON) -m nasbiquad.runtimes build/signoff/$$name ; \
	  test $$status -eq 0 || exit $$status ; \
	done

clean:
	rm -rf build
