# ==============================================================================
# Makefile    Benches, corners and tests of the track-and-hold
# ==============================================================================

CONFIG   := signoff/track_hold.toml
DRAWN    := signoff/input_buffer.toml signoff/sample_switch.toml signoff/output_buffer.toml \
            signoff/clock_buffer.toml signoff/clock_input.toml signoff/bias_cell.toml \
            signoff/track_hold_layout.toml
CORNER   ?= tt
BENCHES  := sfdr overdrive track hold noise function startup input_buffer clock_buffer bias_cell clock_dc clock_window model
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and deletes them after loading, so two layout runs
# at once (the planted faults build side by side) would take each other's
# files. Each run gets a temporary folder of its own: $(call KLAYOUT,SCRIPT).
KLAYOUT  = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
           -r $(1); status=$$?; rm -rf $$tmp; exit $$status
SWEEPS   := build/sweeps
JOBS     ?= 4

.PHONY: setup extract probes layout picture typical corners mismatch test table tones window mismatch30 offset_groups model_curves $(BENCHES)

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout is missing"; exit 1; }

# Probes and nodesets follow the flat extraction of the drawn macro
extract: layout
	signoff extract $(CONFIG) track_hold clock_buffer

probes: extract
	$(PYTHON) scripts/probes.py
	$(PYTHON) scripts/nodesets.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# Every block, the channel, the top cell and its LEF
layout:
	$(call KLAYOUT,layout/track_hold.py)

picture: layout
	$(call KLAYOUT,layout/picture.py)

# ------------------------------------------------------------------------------
# Benches, one corner at a time
# ------------------------------------------------------------------------------

$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Whole circuit at the typical corner
typical: setup layout
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) sfdr --corner tt

corners: setup layout
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    signoff sim $(CONFIG) sfdr --corner $$corner || exit 1; \
	done

mismatch: setup layout
	signoff sim $(CONFIG) sfdr --corner tt --samples 5

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup layout extract
	$(PYTHON) -m pytest -q tests
	for config in $(DRAWN); do signoff run $$config || exit 1; done
	signoff run $(CONFIG)

# RUN names the run that made the table, for example RUN="CI run of 2026-12-19",
# and SOURCE says which figures are extracted
table:
	$(PYTHON) scripts/results_table.py build/signoff/track_hold/spec/table.md README.md --run "$(RUN)" \
	    --source "$(SOURCE)"

# ------------------------------------------------------------------------------
# Long sweeps, recorded in doc/sweeps/
# ------------------------------------------------------------------------------

# Odd bins 3, 7, 13, 19, 25 and 31 of 64 at 1 GS/s
TONES := 46.875e6,109.375e6,203.125e6,296.875e6,390.625e6,484.375e6

tones: setup layout
	$(PYTHON) scripts/sweeps.py sim $(SWEEPS)/tones -- signoff sim $(CONFIG) sfdr --corner tt,ss_cold \
	    --samples 0 --at tone=$(TONES) -j $(JOBS) --out $(SWEEPS)/tones/out
	$(PYTHON) scripts/sweeps.py tones $(SWEEPS)/tones doc/sweeps/tones.csv

# Centre and edges of the input common-mode window of the pin table
window: setup layout
	$(PYTHON) scripts/sweeps.py sim $(SWEEPS)/window -- signoff sim $(CONFIG) sfdr --corner ss_cold \
	    --samples 0 --at cm_drop=1.05,1.10,1.15 -j 3 --out $(SWEEPS)/window/out
	$(PYTHON) scripts/sweeps.py window $(SWEEPS)/window doc/sweeps/window.csv

mismatch30: setup layout
	for bench in sfdr offset; do \
	    $(PYTHON) scripts/sweeps.py sim $(SWEEPS)/mismatch_$$bench -- signoff sim $(CONFIG) $$bench --corner tt \
	        --samples 30 -j $(JOBS) --out $(SWEEPS)/mismatch_$$bench/out || exit 1; \
	done
	$(PYTHON) scripts/sweeps.py mismatch $(SWEEPS)/mismatch_sfdr $(SWEEPS)/mismatch_offset doc/sweeps/mismatch.csv

# Untrimmed offset from each device group's mismatch alone: the offset
# bench's deck from the row's first sample, rerun with every other device's
# mismatch off (100 seeds with all on, 30 for each group)
OFFSET_RUN := signoff sim $(CONFIG) offset --corner tt --samples 5 -j $(JOBS) --out $(SWEEPS)/offset_groups/out
offset_groups: setup layout
	$(OFFSET_RUN)
	$(PYTHON) scripts/offset_groups.py $(SWEEPS)/offset_groups/out/spec/offset/tt_sample_1 doc/sweeps/offset_groups.csv \
	    --work $(SWEEPS)/offset_groups/runs --command "$(OFFSET_RUN)" -j $(JOBS)

# Model SFDR and SNDR against frequency at tt and ss_cold, drawn with the
# transistor points of make tones
model_curves: setup layout
	$(PYTHON) scripts/sweeps.py sim $(SWEEPS)/model -- signoff sim $(CONFIG) model --corner tt,ss_cold \
	    -j 2 --out $(SWEEPS)/model/out
	$(PYTHON) scripts/model_curves.py $(SWEEPS)/model doc/sweeps/tones.csv doc/sweeps/model.csv doc/model_curves.png
