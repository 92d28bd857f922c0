# ==============================================================================
# Makefile : layout, benches, sign-off, tests and design jobs
# ==============================================================================

SHELL    := /bin/bash
CONFIG   := signoff/lna.toml
CORE     := signoff/lna_core.toml
PIXEL    := signoff/pixel.toml
DET      := signoff/lna_det.toml
BENCHES  := sp_on sp_off noise wake off bias kick feed_loop model
PIXEL_BENCHES := det_s11 detect video pixel_off det_bias pixel_sp
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes and removes a fixed file in the temporary
# folder while it loads, so two layout scripts at once (a fault's rebuilds)
# each get a folder of their own.
KLAYOUT   = mkdir -p build/tmp && TMPDIR=$$(mktemp -d -p build/tmp) \
            KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

GDS      := build/gds/lna_core.gds
DET_GDS  := build/gds/lna_det.gds
SWITCH_GDS := build/gds/lna_switch.gds
SWITCH_NETLIST := build/extracted/lna_switch.spice
FEED_GDS := build/gds/lna_feed.gds
DET_NETLIST := build/extracted/lna_det.spice
OSDI     := build/model/lna.osdi

.PHONY: gds extract model bench test signoff resolution pytest stage-gain cascade match feedback plots layout-png \
        crossings mismatch compression duty-cycle det-budget pixel-video clean

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
gds: $(GDS) $(DET_GDS) $(SWITCH_GDS) $(FEED_GDS)

$(GDS): layout/lna_core.py layout/drawing.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/lna_core.py -rd output=$@

$(DET_GDS): layout/lna_det.py layout/drawing.py layout/wiring.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/lna_det.py -rd output=$@

$(SWITCH_GDS): layout/lna_switch.py layout/drawing.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/lna_switch.py -rd output=$@

$(FEED_GDS): layout/lna_feed.py layout/drawing.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/lna_feed.py -rd output=$@

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The model bench compiles its own copy in each run folder, and the records
# take that one. This copy serves the tests and the model fault's rebuild.
model: $(OSDI)

$(OSDI): model/lna.va
	@mkdir -p $(dir $@)
	openvaf model/lna.va -o $@

# The design jobs simulate the extracted core outside signoff, and the
# detector's layout tests read its extracted netlist.
extract: $(GDS)
	signoff extract $(CORE) lna_core

$(DET_NETLIST): $(DET_GDS) cells/lna_det.spice
	signoff extract $(DET) lna_det

$(SWITCH_NETLIST): $(SWITCH_GDS) cells/lna_switch.spice
	signoff extract signoff/lna_switch.toml lna_switch

# ------------------------------------------------------------------------------
# Main job: every bench at the typical corner
# ------------------------------------------------------------------------------
# A missed row is a result, not a broken run: the job prints every figure and
# verdict, counts the rows, and fails only when a bench gave no figure or
# signoff itself stopped.
bench: gds
	@mkdir -p build/bench; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/bench/lna 2>&1 | tee build/bench/lna.log; \
	lna=$${PIPESTATUS[0]}; \
	signoff sim $(CORE) core_power --corner tt --out build/bench/core 2>&1 | tee build/bench/core.log; \
	core=$${PIPESTATUS[0]}; \
	signoff sim $(PIXEL) $(PIXEL_BENCHES) --corner tt --samples 0 --out build/bench/pixel 2>&1 | tee build/bench/pixel.log; \
	pixel=$${PIPESTATUS[0]}; \
	signoff sim $(DET) det_current --corner tt --out build/bench/det 2>&1 | tee build/bench/det.log; \
	det=$${PIPESTATUS[0]}; \
	signoff sim signoff/lna_switch.toml switch_leak switch_drop --corner tt --out build/bench/switch 2>&1 | tee build/bench/switch.log; \
	switch=$${PIPESTATUS[0]}; \
	signoff sim signoff/lna_feed.toml feed_alone --corner tt --out build/bench/feed 2>&1 | tee build/bench/feed.log; \
	feed=$${PIPESTATUS[0]}; \
	rows=$$(grep -h '^row ' build/bench/lna.log build/bench/core.log build/bench/pixel.log build/bench/det.log build/bench/switch.log build/bench/feed.log); \
	met=$$(grep -c ', met' <<< "$$rows"); \
	missed=$$(grep -c ', missed' <<< "$$rows"); \
	measured=$$(grep -c ', measured' <<< "$$rows"); \
	unmeasured=$$(grep -c ', not measured' <<< "$$rows"); \
	other=$$(grep -vc ', met\|, missed\|, measured\|, not measured' <<< "$$rows"); \
	echo "main job at tt: $$met rows met, $$missed missed, $$measured reported, $$unmeasured not measured"; \
	test $$lna -le 1 -a $$core -le 1 -a $$pixel -le 1 -a $$det -le 1 -a $$switch -le 1 -a $$feed -le 1 -a $$unmeasured -eq 0 -a $$other -eq 0 -a $$((met + missed)) -gt 0

# ------------------------------------------------------------------------------
# Tests, as run in CI
# ------------------------------------------------------------------------------
test: signoff resolution pytest

signoff: gds $(OSDI)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# Temperature resolution from the figures of the last run of the pixel's
# configuration (doc/resolution.csv)
resolution:
	$(PYTHON) design/resolution.py

pytest: gds $(DET_NETLIST) $(SWITCH_NETLIST) $(OSDI)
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

# Feedback embeddings of stage 2 and their cascades (doc/feedback.csv)
feedback: extract
	$(PYTHON) design/feedback.py

plots: extract layout-png
	$(PYTHON) design/plots.py

# The pictures are drawn from the GDS that make gds builds.
layout-png: gds
	$(KLAYOUT) -r design/layout_png.py -rd gds=$(GDS) -rd png=doc/img/lna_core_layout.png
	$(KLAYOUT) -r design/layout_png.py -rd gds=$(DET_GDS) -rd png=doc/img/lna_det_layout.png -rd size=240x560
	$(KLAYOUT) -r design/layout_png.py -rd gds=$(SWITCH_GDS) -rd png=doc/img/lna_switch_layout.png -rd size=640x200
	$(KLAYOUT) -r design/layout_png.py -rd gds=$(FEED_GDS) -rd png=doc/img/lna_feed_layout.png -rd size=600x400

crossings: gds
	$(PYTHON) design/crossings.py

mismatch: $(GDS)
	$(PYTHON) design/mismatch.py

# Records from the model, fitted at each corner by the model bench
compression: $(GDS)
	$(PYTHON) model/records.py compression

duty-cycle: $(GDS)
	$(PYTHON) model/records.py duty-cycle

# The detector's budget on the kit's models, before it was drawn
det-budget:
	$(PYTHON) design/det_budget.py

# The pixel's full video record at tt, en rising with the source on
pixel-video: gds
	$(PYTHON) design/pixel_video.py

clean:
	rm -rf build
