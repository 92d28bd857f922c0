# ==============================================================================
# Makefile : benches, sign-off, tests and design jobs
# ==============================================================================

CONFIG  := signoff/lna.toml
BENCHES := sp_on sp_off noise wake off bias kick
PYTHON  ?= python3

.PHONY: bench test signoff pytest stage-gain cascade match plots clean

# ------------------------------------------------------------------------------
# Main job: every bench at the typical corner
# ------------------------------------------------------------------------------
# Every bench runs even after a missed row, and the exit status tells of it.
bench:
	@status=0; \
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests, as run in CI
# ------------------------------------------------------------------------------
test: signoff pytest

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Design jobs, outside CI
# ------------------------------------------------------------------------------
stage-gain:
	$(PYTHON) design/stage_gain.py

cascade:
	$(PYTHON) design/match_design.py

match:
	$(PYTHON) design/tune_match.py --evaluations 800 --write

plots:
	$(PYTHON) design/plots.py

clean:
	rm -rf build
