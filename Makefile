# ==============================================================================
# Makefile : layout, benches, sign-off, tests and design jobs
# ==============================================================================

SHELL    := /bin/bash
CONFIG   := signoff/lna.toml
CORE     := signoff/lna_core.toml
BENCHES  := sp_on sp_off noise wake off bias kick feed_loop model
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

GDS      := build/gds/lna_core.gds
DET_GDS  := build/gds/lna_det.gds
OSDI     := build/model/lna.osdi

.PHONY: gds extract model bench test signoff pytest stage-gain cascade match plots layout-png \
        crossings mismatch compression duty-cycle clean

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
gds: $(GDS) $(DET_GDS)

$(GDS): layout/lna_core.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/lna_core.py -rd output=$@

$(DET_GDS): layout/lna_det.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/lna_det.py -rd output=$@

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The model bench compiles its own copy in each run folder, and the records
# take that one. This copy serves the tests and the model fault's rebuild.
model: $(OSDI)

$(OSDI): model/lna.va
	@mkdir -p $(dir $@)
	openvaf model/lna.va -o $@

# The design jobs simulate the extracted core outside signoff.
extract: $(GDS)
	signoff extract $(CORE) lna_core

# ------------------------------------------------------------------------------
# Main job: every bench at the typical corner
# ------------------------------------------------------------------------------
# A missed row is a result, not a broken run: the job prints every figure and
# verdict, counts the rows, and fails only when a bench gave no figure or
# signoff itself stopped.
bench: $(GDS)
	@mkdir -p build/bench; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/bench/lna 2>&1 | tee build/bench/lna.log; \
	lna=$${PIPESTATUS[0]}; \
	signoff sim $(CORE) core_power --corner tt --out build/bench/core 2>&1 | tee build/bench/core.log; \
	core=$${PIPESTATUS[0]}; \
	rows=$$(grep -h '^row ' build/bench/lna.log build/bench/core.log); \
	met=$$(grep -c ', met' <<< "$$rows"); \
	missed=$$(grep -c ', missed' <<< "$$rows"); \
	measured=$$(grep -c ', measured' <<< "$$rows"); \
	unmeasured=$$(grep -c ', not measured' <<< "$$rows"); \
	other=$$(grep -vc ', met\|, missed\|, measured\|, not measured' <<< "$$rows"); \
	echo "main job at tt: $$met rows met, $$missed missed, $$measured reported, $$unmeasured not measured"; \
	test $$lna -le 1 -a $$core -le 1 -a $$unmeasured -eq 0 -a $$other -eq 0 -a $$((met + missed)) -gt 0

# ------------------------------------------------------------------------------
# Tests, as run in CI
# ------------------------------------------------------------------------------
test: signoff pytest

signoff: $(GDS) $(OSDI)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

pytest: $(GDS) $(OSDI)
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Design jobs, outside CI
# ------------------------------------------------------------------------------
stage-gain:
	$(PYTHON) design/stage_gain.py

cascade: extract
	$(PYTHON) design/match_design.py

match: extract
	$(PYTHON) design/tune_match.py --evaluations 800 --write

plots: extract layout-png
	$(PYTHON) design/plots.py

# The picture is drawn from the GDS that make gds builds.
layout-png: $(GDS)
	$(KLAYOUT) -r design/layout_png.py -rd gds=$(GDS) -rd png=doc/img/lna_core_layout.png

crossings: $(GDS)
	$(PYTHON) design/crossings.py

mismatch: $(GDS)
	$(PYTHON) design/mismatch.py

# Records from the model, fitted at each corner by the model bench
compression: $(GDS)
	$(PYTHON) model/records.py compression

duty-cycle: $(GDS)
	$(PYTHON) model/records.py duty-cycle

clean:
	rm -rf build
