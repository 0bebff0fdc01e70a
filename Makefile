# ============================================================================
# Makefile  build, benches and sign-off of nasbiquad
# ============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES    := $(shell nproc)

.PHONY: all run test pytest signoff clean

all: cosim

include rtl/engine.mk

# ----------------------------------------------------------------------------
# Calibrate at typical
# ----------------------------------------------------------------------------

run: cosim
	signoff sim signoff/nasbiquad.toml top --corner tt --out build/run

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
