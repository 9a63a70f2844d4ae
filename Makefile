# Hosta: build, tests, sign-off and sweeps. Every target runs from the project root.
# Build output goes to build/ and is never committed.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hosta.toml

.PHONY: all deps tables test tone signoff blocks sweeps clean

all: deps tables

# Python packages the project imports (measurement code, model, plots, tests).
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# gm/ID, fT and current-density tables of the four kit MOS, and the inverter delay table,
# at tt, ss_cold and ff_hot (build/gmid/); the cells' sizing comments cite them.
tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delay.py

# Unit tests of the measurement code, the post scripts and the ideal loop.
test: deps
	$(PYTHON) -m pytest -q tests

# The main job: the whole transistor-level modulator converting a -3 dBFS 20 kHz tone at
# the typical corner; prints the figures and writes build/plots/tone_tt.png.
# signoff sim exits non-zero while the swing_agreement row, which also reads the tone bench,
# has no model figure (the model is not built: signoff/pending); so its status is not taken
# here, and the target fails instead when the tone bench printed no figures or wrote no data.
TONE_DIR := build/signoff/hosta.sim.tone/spec/tone/tt
tone: deps
	-$(SIGNOFF) sim $(CONFIG) tone --corner tt
	@grep -q '^gain_error_db = ' $(TONE_DIR)/post.log || { echo "tone: the bench printed no figures; see $(TONE_DIR)"; exit 1; }
	@cat $(TONE_DIR)/post.log
	$(PYTHON) tools/plot_tone.py $(TONE_DIR)/tone.dat build/plots/tone_tt.png

# The whole sign-off, as CI runs it.
signoff: all
	$(SIGNOFF) run $(CONFIG)

# Each block's own decks through signoff sim, at the three corners (no row reads them; their
# figures go to the design notes and the datasheet). Logs in build/blocks/<bench>_<corner>/.
BLOCKS := clkgen bias quant
CORNERS := tt ss_cold ff_hot
blocks:
	@for b in $(BLOCKS); do for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --out build/blocks/$${b}_$$c || exit 1; \
	done; done

# The review's OTA1 records (R2, R3, R5): the large-step bench (X - Y = +-1.7 V) and the
# .noise run integrated 78 Hz .. 20 kHz by device, at tt and ff_hot (and the step at
# ss_cold, the corner of least headroom). Each run's figures, failures included, land in
# build/sweep_<bench>_<corner>/figures.txt; build/sweeps.txt collects them.
SWEEPS := ota1_step:tt ota1_step:ss_cold ota1_step:ff_hot ota1_noise:tt ota1_noise:ff_hot
sweeps: deps
	@rm -f build/sweeps.txt; mkdir -p build; status=0; \
	for s in $(SWEEPS); do \
	  b=$${s%%:*}; c=$${s##*:}; \
	  tools/sweep.sh $$b $$c > /dev/null || status=1; \
	  { echo "== $$b $$c"; cat build/sweep_$${b}_$$c/figures.txt; } >> build/sweeps.txt; \
	done; cat build/sweeps.txt; exit $$status

clean:
	rm -rf build
